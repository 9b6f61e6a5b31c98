* wiring case
.subckt lg_comparator a b
C0 xcore_da 0 10f
C1 xcore_db 0 10f
C2 outp 0 5f
C3 outn 0 5f
C4 xcore_tail 0 20f
C5 latch_r 0 8f
C6 xcore_da outp 1f
.ends
C9 outp 0
