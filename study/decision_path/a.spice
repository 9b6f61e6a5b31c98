* ==========================================================================
* a.spice  decision-path candidate a, the first sky130 block
* ==========================================================================

* --------------------------------------------------------------------------
* Clock buffer  (latch_r: two inverters, latch_e: three)
* --------------------------------------------------------------------------
.subckt lg_clkbuf clk latch_r latch_e vddl vss
XI1P n1      clk vddl vddl sky130_fd_pr__pfet_01v8_lvt W=8    L=0.35
XI1N n1      clk vss  vss  sky130_fd_pr__nfet_01v8     W=2    L=0.15
XI2P latch_r n1  vddl vddl sky130_fd_pr__pfet_01v8_lvt W=16   L=0.35
XI2N latch_r n1  vss  vss  sky130_fd_pr__nfet_01v8     W=8    L=0.15
XI3P n3      n1  vddl vddl sky130_fd_pr__pfet_01v8_lvt W=4    L=0.35
XI3N n3      n1  vss  vss  sky130_fd_pr__nfet_01v8     W=2    L=0.15
XI4P latch_e n3  vddl vddl sky130_fd_pr__pfet_01v8_lvt W=8    L=0.35
XI4N latch_e n3  vss  vss  sky130_fd_pr__nfet_01v8     W=4    L=0.15
.ends

* --------------------------------------------------------------------------
* Core  (tail-switched first stage, NMOS loop)
* --------------------------------------------------------------------------
.subckt lg_core inp inn refp refn latch_r latch_e outp outn vddl vss

* tail switch
XMPT  tail latch_r vddl vddl sky130_fd_pr__pfet_01v8_lvt W=32   L=0.35

* input devices
XMP1  da   inp     tail vddl sky130_fd_pr__pfet_01v8_lvt W=25   L=1
XMP2  da   refn    tail vddl sky130_fd_pr__pfet_01v8_lvt W=25   L=1
XMP3  db   inn     tail vddl sky130_fd_pr__pfet_01v8_lvt W=25   L=1
XMP4  db   refp    tail vddl sky130_fd_pr__pfet_01v8_lvt W=25   L=1

* neutralisation of the input gate-drain capacitance
XMPN1 db   inp     db   vddl sky130_fd_pr__pfet_01v8_lvt W=2.2  L=1
XMPN2 db   refn    db   vddl sky130_fd_pr__pfet_01v8_lvt W=2.2  L=1
XMPN3 da   inn     da   vddl sky130_fd_pr__pfet_01v8_lvt W=2.2  L=1
XMPN4 da   refp    da   vddl sky130_fd_pr__pfet_01v8_lvt W=2.2  L=1

* integration node reset
XMN5  da   latch_r vss  vss  sky130_fd_pr__nfet_01v8     W=3    L=0.15
XMN6  db   latch_r vss  vss  sky130_fd_pr__nfet_01v8     W=3    L=0.15

* output hold and release
XMP7  outn da      vddl vddl sky130_fd_pr__pfet_01v8_lvt W=18   L=0.5
XMP8  outp db      vddl vddl sky130_fd_pr__pfet_01v8_lvt W=18   L=0.5

* The pull-ups carry the loop current once DA and DB have turned MP7 and
* MP8 off, so an undecided loop keeps its common mode above the shifter's
* trip point instead of discharging both outputs.
XMPU1 outp vss     vddl vddl sky130_fd_pr__pfet_01v8_lvt W=3    L=0.5
XMPU2 outn vss     vddl vddl sky130_fd_pr__pfet_01v8_lvt W=3    L=0.5

* regenerative loop
XMN1  outn outp    lt   vss  sky130_fd_pr__nfet_01v8     W=3    L=0.15
XMN2  outp outn    lt   vss  sky130_fd_pr__nfet_01v8     W=3    L=0.15
XMN3  lt   latch_e vss  vss  sky130_fd_pr__nfet_01v8     W=3    L=0.15
XMN4  lt   latch_e vss  vss  sky130_fd_pr__nfet_01v8     W=3    L=0.15
.ends

* --------------------------------------------------------------------------
* Level shifter  (VDDL inverters, VDDH DCVS latch, VDDH output inverters)
* --------------------------------------------------------------------------
.subckt lg_shifter outp outn q qb vddl vddh vss
XMIP1 opb  outp    vddl vddl sky130_fd_pr__pfet_01v8_lvt W=2    L=0.35
XMIN1 opb  outp    vss  vss  sky130_fd_pr__nfet_01v8     W=1    L=0.15
XMIP2 onb  outn    vddl vddl sky130_fd_pr__pfet_01v8_lvt W=2    L=0.35
XMIN2 onb  outn    vss  vss  sky130_fd_pr__nfet_01v8     W=1    L=0.15

XMDN1 s1   opb     vss  vss  sky130_fd_pr__nfet_01v8     W=2    L=0.15
XMDN2 s2   onb     vss  vss  sky130_fd_pr__nfet_01v8     W=2    L=0.15
XMDP1 s1   s2      vddh vddh sky130_fd_pr__pfet_01v8     W=0.42 L=0.15
XMDP2 s2   s1      vddh vddh sky130_fd_pr__pfet_01v8     W=0.42 L=0.15

XMOP1 q    s1      vddh vddh sky130_fd_pr__pfet_01v8     W=1    L=0.15
XMON1 q    s1      vss  vss  sky130_fd_pr__nfet_01v8     W=0.5  L=0.15
XMOP2 qb   s2      vddh vddh sky130_fd_pr__pfet_01v8     W=1    L=0.15
XMON2 qb   s2      vss  vss  sky130_fd_pr__nfet_01v8     W=0.5  L=0.15
.ends

* --------------------------------------------------------------------------
* Block
* --------------------------------------------------------------------------
.subckt lg_comparator inp inn refp refn clk q qb vddl vddh vss
Xclk  clk latch_r latch_e vddl vss lg_clkbuf
Xcore inp inn refp refn latch_r latch_e outp outn vddl vss lg_core
Xls   outp outn q qb vddl vddh vss lg_shifter
.ends
