* ==========================================================================
* budget_sg13g2.spice  sg13g2 stand-in of the comparator for budget tests
* ==========================================================================

* The devices and nets are those of the sky130 block. The sizes are not a
* design; they only make the 1 mV, 100 uV and 10 uV decisions follow a
* single regeneration time constant at tt, so that the whole budget runs.

.subckt lg_clkbuf clk latch_r vddl vss
XI1P n1      clk vddl vddl sg13_lv_pmos W=2u    L=0.13u
XI1N n1      clk vss  vss  sg13_lv_nmos W=1u    L=0.13u
XI2P latch_r n1  vddl vddl sg13_lv_pmos W=4u    L=0.13u
XI2N latch_r n1  vss  vss  sg13_lv_nmos W=2u    L=0.13u
.ends

.subckt lg_core inp inn refp refn latch_r outp outn vddl vss
XMPT  tail latch_r vddl vddl sg13_lv_pmos W=16u  L=0.13u
XMP1  da   inp     tail vddl sg13_lv_pmos W=4u   L=0.13u
XMP2  da   refn    tail vddl sg13_lv_pmos W=4u   L=0.13u
XMP3  db   inn     tail vddl sg13_lv_pmos W=4u   L=0.13u
XMP4  db   refp    tail vddl sg13_lv_pmos W=4u   L=0.13u
XMPN1 db   inp     db   vddl sg13_lv_pmos W=0.5u L=0.5u
XMPN2 db   refn    db   vddl sg13_lv_pmos W=0.5u L=0.5u
XMPN3 da   inn     da   vddl sg13_lv_pmos W=0.5u L=0.5u
XMPN4 da   refp    da   vddl sg13_lv_pmos W=0.5u L=0.5u
XMN5  da   latch_r vss  vss  sg13_lv_nmos W=1u   L=0.13u
XMN6  db   latch_r vss  vss  sg13_lv_nmos W=1u   L=0.13u
XMP7  outn da      vddl vddl sg13_lv_pmos W=2u   L=0.13u
XMP8  outp db      vddl vddl sg13_lv_pmos W=2u   L=0.13u
XMPU1 outp vss     vddl vddl sg13_lv_pmos W=2u   L=0.13u
XMPU2 outn vss     vddl vddl sg13_lv_pmos W=2u   L=0.13u
XMN1  outn outp    lt1  vss  sg13_lv_nmos W=2u   L=0.13u
XMN2  outp outn    lt2  vss  sg13_lv_nmos W=2u   L=0.13u
XMN3  lt1  da      vss  vss  sg13_lv_nmos W=16u  L=0.13u
XMN4  lt2  db      vss  vss  sg13_lv_nmos W=16u  L=0.13u
.ends

.subckt lg_shifter outp outn q qb vddl vddh vss
XMIP1 opb  outp    vddl vddl sg13_lv_pmos W=1u   L=0.13u
XMIN1 opb  outp    vss  vss  sg13_lv_nmos W=0.5u L=0.13u
XMIP2 onb  outn    vddl vddl sg13_lv_pmos W=1u   L=0.13u
XMIN2 onb  outn    vss  vss  sg13_lv_nmos W=0.5u L=0.13u
XMDN1 s1   opb     vss  vss  sg13_lv_nmos W=1u   L=0.13u
XMDN2 s2   onb     vss  vss  sg13_lv_nmos W=1u   L=0.13u
XMDP1 s1   s2      vddh vddh sg13_lv_pmos W=0.3u L=0.13u
XMDP2 s2   s1      vddh vddh sg13_lv_pmos W=0.3u L=0.13u
XMOP1 q    s1      vddh vddh sg13_lv_pmos W=1u   L=0.13u
XMON1 q    s1      vss  vss  sg13_lv_nmos W=0.5u L=0.13u
XMOP2 qb   s2      vddh vddh sg13_lv_pmos W=1u   L=0.13u
XMON2 qb   s2      vss  vss  sg13_lv_nmos W=0.5u L=0.13u
.ends

.subckt lg_comparator inp inn refp refn clk q qb vddl vddh vss
Xclk  clk latch_r vddl vss lg_clkbuf
Xcore inp inn refp refn latch_r outp outn vddl vss lg_core
Xls   outp outn q qb vddl vddh vss lg_shifter
.ends
