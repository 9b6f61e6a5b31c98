==========================
RIEL kit characterisation
==========================

1. Method
=========

``bin/riel characterise KIT`` runs ngspice on single devices of every type that the block uses and writes ``kits/KIT/characterisation.tcl``, a generated file with the command and commit in its header. Each ngspice run has one thread, and ``--jobs N`` runs N at a time (2 by default). The characterisation is not rerun in CI. A failing run, a failed check or a fit with too few points stops the command with a message that names the cause, and the file is written through a temporary file and a rename, so a failure leaves the old file or none.

The quantities are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Method
   * - A_VT, A_beta
     - pairs of equal devices at tt and 27 C with the drain 50 mV from the source, five pairs per run on 20 fixed seeds per area (100 pairs), three areas (1 x 0.5, 2 x 2 and 6 x 4 um) fitted to Eq 4.1 and Eq 4.2 by pooling the variances, with the 95 % chi-square interval. The threshold is the gate voltage at 100 nA per square, and the current factor is the largest transconductance over the drain voltage
   * - second fit
     - the same fit on two other areas (1 x 1 and 4 x 3 um)
   * - thresholds
     - W = 2 um at the lengths of the block's roles, at every corner of the locked limits file and at the crossings (sf and fs at -40 and 125 C with low VDDL, ff at 125 C with low VDDL, ss at -40 C with high VDDL). The linear threshold is extrapolated at the largest transconductance with 50 mV on the drain, the saturated one is taken at 100 nA per square with the drain at VDDL
   * - capacitances
     - .op at tt of each role at its bias (input device at the start of integration, loop device at the balanced point, tail in triode): gate per um^2 (cgg), gate-drain overlap per um of width, and drain junction per um^2 and per um of perimeter, solved from two drain extents

Each figure is compared once with a second method, and the command fails unless the two agree within a factor of 1.5, which catches a factor of two either way. The comparisons are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Figure
     - Second method
   * - A_VT, A_beta
     - the second fit, and for A_VT the kit's documented threshold mismatch of one device times the square root of 2
   * - gate capacitance
     - small-signal gate current at 1 MHz less both overlaps, and for a 10 um square device in inversion Cox from the model's oxide thickness (3.9 epsilon_0 over the thickness)
   * - junction and overlap
     - small-signal drain current at 1 MHz of the device with its gate on the source
   * - threshold
     - the model's own vth from .op at the shortest length, 50 mV on the drain

``bin/riel wiring KIT NETLIST`` writes ``kits/KIT/wiring.tcl`` from an extraction made outside CI. It holds the capacitance of every extracted capacitor on DA, DB, OUTP, OUTN, the tail node and latch_r, with the commit of the layout. ``make test`` runs ``bin/riel wiring-check`` on the extraction of each ``signoff run`` and fails when a net leaves the table by more than 5 % or 0.2 fF, whichever is larger. For a kit without layout, ``bin/riel wiring KIT --scale FROM`` scales the other kit's table by the ratio of metal 1 capacitance per um of a minimum-width wire from the kits' Magic extraction rules, and marks the table as an estimate.

2. sg13g2
=========

The figures below come from ``bin/riel characterise sg13g2`` on commit 45adb97 (``kits/sg13g2/characterisation.tcl``). Every comparison of section 1 agrees. The mismatch fits are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Device
     - A_VT (mV um), 95 % interval
     - second fit
     - documented times sqrt 2
     - A_beta (% um), 95 % interval
     - second fit
   * - sg13_lv_pmos
     - 3.31 (3.07 to 3.60)
     - 3.30
     - 3.11
     - 0.71 (0.66 to 0.77)
     - 0.73
   * - sg13_lv_nmos
     - 5.79 (5.36 to 6.30)
     - 5.82
     - 5.52
     - 0.85 (0.79 to 0.93)
     - 0.91

The per-area coefficients lie within 20 % of the fit. The kit adds a fixed 4 nm width and 2 nm length spread to the threshold and mobility terms, so A_beta is above the kit's mobility term alone.

The capacitances per role at tt are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Role
     - Device, W/L (um)
     - Gate (fF/um^2)
     - Overlap (fF/um)
     - Junction (fF/um^2)
     - Junction (fF/um)
   * - input
     - lv_pmos 6/0.5
     - 7.41
     - 0.468
     - 0.661
     - 0.020
   * - loop
     - lv_nmos 2/0.13
     - 3.00
     - 0.606
     - 0.803
     - 0.026
   * - tail
     - lv_pmos 8/0.13
     - 4.54
     - 0.526
     - 0.866
     - 0.028

The 10 um square devices give 12.05 fF/um^2 (PMOS) and 12.26 fF/um^2 (NMOS) against Cox of 17.5 and 15.4 fF/um^2 from the model oxide, because the inversion charge lies below the oxide and the gate depletes. The thresholds at every corner and crossing are in the generated file. The sg13g2 wiring table is an estimate scaled from the sky130 table (ratio 1.0003), and its comparison starts with the sg13g2 layout.

3. sky130
=========

The figures below come from ``bin/riel characterise sky130 --jobs 6`` on commit 746b6b8 with the change of commit 1740929 in its tree (``kits/sky130/characterisation.tcl``, whose header reads 746b6b8+changes). An earlier run on commit 9089e59 stopped at the threshold comparison: the threshold of pfet_01v8_lvt extrapolated at its largest transconductance was 0.4937 V at L = 0.35 um against 0.291 V from the model's own vth, because the transconductance of that model rises up to about 1.35 V of gate drive with 50 mV on the drain, and a scratch deck showed that the extrapolated threshold follows only a fifth of a threshold shift (delvto). Both thresholds are therefore taken at 100 nA per square. Every comparison of section 1 agrees. The mismatch fits are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Device
     - A_VT (mV um), 95 % interval
     - second fit
     - documented times sqrt 2
     - A_beta (% um)
     - second fit
   * - pfet_01v8_lvt
     - 14.38 (13.31 to 15.64)
     - 12.69
     - 15.40
     - 0.76
     - 0.72
   * - nfet_01v8
     - 5.89 (5.45 to 6.40)
     - 6.24
     - 4.75
     - 0.10
     - 0.14
   * - pfet_01v8
     - 8.61
     - 9.02
     - 8.28
     - 0.20
     - 0.21

The sky130 models vary the threshold alone, and they scale it by geometry factors that grow at small width and length (for nfet_01v8 at 1 x 0.5 um the factor is 1.5), so the per-area coefficient of nfet_01v8 falls from 7.28 mV um at 1 x 0.5 um to 4.40 mV um at 6 x 4 um. The current-factor spread comes from the threshold's effect on mobility in the model. nfet_01v8 has no nfet_01v8_lvt counterpart in the block, so that type is not characterised.

The capacitances per role at tt are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Role
     - Device, W/L (um)
     - Gate (fF/um^2)
     - Overlap (fF/um)
     - Junction (fF/um^2)
     - Junction (fF/um)
   * - input
     - pfet_01v8_lvt 25/1
     - 5.90
     - 0.020
     - 0.538
     - 0.137
   * - loop
     - nfet_01v8 3/0.15
     - 5.01
     - 0.246
     - 0.891
     - 0.144
   * - tail
     - pfet_01v8_lvt 32/0.35
     - 8.01
     - 0.020
     - 0.741
     - 0.233

The saturated threshold of nfet_01v8 at L = 0.15 um is highest at fs_cold (0.706 V, against 0.692 V at ss_cold), and that of pfet_01v8_lvt at L = 0.35 um is lowest at fs_hot, where the device carries 100 nA per square with its gate at the source (-0.110 V). The committed wiring table (``kits/sky130/wiring.tcl``, from ``signoff extract`` on commit 02bc14e, whose layout is that of commit 4695c20) is listed in the following table.

.. list-table::
   :header-rows: 1

   * - Net
     - DA
     - DB
     - OUTP
     - OUTN
     - tail
     - latch_r
   * - fF
     - 28.543
     - 28.540
     - 12.770
     - 12.765
     - 28.284
     - 21.150
