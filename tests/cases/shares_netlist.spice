* ==========================================================================
* shares_netlist.spice  one device of each offset share group, flat
* ==========================================================================
.subckt lg_comparator inp inn refp refn clk q qb vddl vddh vss
X0 xcore_tail inp xcore_da vddl sky130_fd_pr__pfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=7.5 l=1
X1 xcore_db inp xcore_db vddl sky130_fd_pr__pfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=1.32 l=1
X2 vddl vddl vddl vddl sky130_fd_pr__pfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=7.5 l=1
X3 xcore_tail latch_r vddl vddl sky130_fd_pr__pfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=4 l=0.35
X4 xcore_da latch_r vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=3 l=0.15
X5 outn xcore_da vddl vddl sky130_fd_pr__pfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=4.5 l=0.5
X6 outp vss vddl vddl sky130_fd_pr__pfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=3 l=0.5
X7 xcore_lt1 outp outn vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=3 l=0.15
X8 xcore_lt1 xcore_da vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=4 l=0.25
X9 xls_opb outp vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=4.2 l=0.15
X10 q xls_s1 vddh vddh sky130_fd_pr__pfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=0.15
X11 xclk_n1 clk vddl vddl sky130_fd_pr__pfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=2 l=0.35
C0 xcore_da vss 1f
.ends
