.. Written by make study_devices.

The figures below are from ``make study_devices``, which runs one ngspice
process at each corner of the study, tt 25 C (section tt, corner
tt_025C_0v50) and ss -40 C (section ss, corner ss_n40C_0v50), with the
kit's combined model library. Each device is a single finger 0.42 um wide at
VDD = 0.5 V, and every figure is given per micron of width except the
resistance of the one finger. Figures are rounded to three significant
figures, as in study/results/devices.csv.

The on current is the drain current at Vgs = Vds = VDD, and the off current
the drain current at Vgs = 0 and Vds = VDD, with gmin at 1e-18 S so that the
simulator's own conductance adds nothing that shows. At the device current
bench's 1e-15 S it would add 1.2 fA/um, more than an off nfet_01v8_lvt leaks
at ss -40 C.

The switching resistance R comes from a step response. An ideal step on the
gate lets the n-channel device discharge a load capacitor from VDD, or the
p-channel device charge one from ground, and t50 is the time from the gate's
step to the load's crossing of VDD / 2. The loads are 10 and 20 fF,
large against the finger's own drain, and

   R = (t50(20 fF) - t50(10 fF)) / (ln 2 × 10 fF)

so that the drain's own capacitance cancels. At 0.5 V every device runs in
weak or moderate inversion, where its drain current falls little as the
drain swings from VDD to VDD / 2. The discharge is then close to one at the
constant current Ion, and R is close to 0.72 × VDD / Ion. The measured R is
1.04 to 1.22 times that estimate over every device and corner,
since the current falls a little with the drain voltage.

The gate capacitance is the charge that the gate draws as it is ramped from
0 to VDD with source, drain and body at their rail, over VDD. It holds the
channel and the overlaps. The diffusion capacitance is the charge that the
drain draws as it is ramped from 0 to VDD (n-channel) or from VDD to 0
(p-channel) with the device off, over VDD. It holds the junction and the
gate-to-drain overlap. The drain is drawn as the output drain of
ovel_lv__inv_1: a contacted diffusion 0.28 um long between two gates, shared
by two fingers, so that each finger has ad = 0.0588 um² and pd = 0.70 um
with the gate edge counted, as Magic extracts it. A drain at the end of a
strip, 0.265 um long and not shared, has ad = 0.1113 um² and pd = 1.37 um
and more capacitance than the table gives.

A length marked as a bin edge equals the lmin or lmax of a bin of the model
that holds W = 0.42 um in the kit's model file, read by the make target. On
an edge ngspice takes the upper bin, so a length just below it may give a
different current.

.. list-table:: tt 25 C (tt_025C_0v50), make study_devices
   :header-rows: 1

   * - Device
     - L (um)
     - Bin edge
     - On (nA/um)
     - Off (pA/um)
     - R (kΩ um)
     - R, one finger (kΩ)
     - Gate (fF/um)
     - Diffusion (fF/um)
   * - nfet_01v8_lvt
     - 0.15
     - yes
     - 113
     - 0.542
     - 3710
     - 8840
     - 0.839
     - 0.530
   * - nfet_01v8_lvt
     - 0.25
     - yes
     - 324
     - 0.358
     - 1200
     - 2870
     - 1.12
     - 0.531
   * - nfet_01v8_lvt
     - 0.35
     - no
     - 489
     - 0.420
     - 778
     - 1850
     - 1.45
     - 0.534
   * - nfet_01v8_lvt
     - 0.5
     - yes
     - 553
     - 0.423
     - 680
     - 1620
     - 1.95
     - 0.538
   * - pfet_01v8_lvt
     - 0.35
     - yes
     - 3650
     - 2590
     - 111
     - 263
     - 1.26
     - 0.385
   * - pfet_01v8_lvt
     - 0.45
     - no
     - 1590
     - 187
     - 246
     - 586
     - 1.30
     - 0.383
   * - pfet_01v8_lvt
     - 0.48
     - no
     - 1280
     - 106
     - 304
     - 723
     - 1.33
     - 0.383
   * - pfet_01v8_lvt
     - 0.52
     - no
     - 1010
     - 61.1
     - 380
     - 904
     - 1.39
     - 0.383
   * - pfet_01v8_lvt
     - 0.6
     - no
     - 735
     - 31.2
     - 520
     - 1240
     - 1.54
     - 0.383
   * - pfet_01v8_lvt
     - 0.65
     - no
     - 623
     - 22.7
     - 611
     - 1460
     - 1.64
     - 0.383
   * - pfet_01v8_lvt
     - 0.75
     - no
     - 476
     - 14.0
     - 795
     - 1890
     - 1.84
     - 0.383

.. list-table:: ss -40 C (ss_n40C_0v50), make study_devices
   :header-rows: 1

   * - Device
     - L (um)
     - Bin edge
     - On (nA/um)
     - Off (pA/um)
     - R (kΩ um)
     - R, one finger (kΩ)
     - Gate (fF/um)
     - Diffusion (fF/um)
   * - nfet_01v8_lvt
     - 0.15
     - yes
     - 1.29
     - 0.0000929
     - 342000
     - 815000
     - 0.741
     - 0.557
   * - nfet_01v8_lvt
     - 0.25
     - yes
     - 16.5
     - 0.000192
     - 24300
     - 57900
     - 0.976
     - 0.558
   * - nfet_01v8_lvt
     - 0.35
     - no
     - 42.6
     - 0.000303
     - 9320
     - 22200
     - 1.24
     - 0.558
   * - nfet_01v8_lvt
     - 0.5
     - yes
     - 67.4
     - 0.000382
     - 5820
     - 13900
     - 1.65
     - 0.559
   * - pfet_01v8_lvt
     - 0.35
     - yes
     - 216
     - 0.145
     - 1970
     - 4700
     - 0.800
     - 0.396
   * - pfet_01v8_lvt
     - 0.45
     - no
     - 39.5
     - 0.00759
     - 10400
     - 24700
     - 1.00
     - 0.396
   * - pfet_01v8_lvt
     - 0.48
     - no
     - 26.4
     - 0.00409
     - 15200
     - 36200
     - 1.07
     - 0.396
   * - pfet_01v8_lvt
     - 0.52
     - no
     - 18.1
     - 0.00228
     - 22000
     - 52400
     - 1.15
     - 0.396
   * - pfet_01v8_lvt
     - 0.6
     - no
     - 10.5
     - 0.000996
     - 37700
     - 89900
     - 1.32
     - 0.396
   * - pfet_01v8_lvt
     - 0.65
     - no
     - 8.05
     - 0.000676
     - 49100
     - 117000
     - 1.43
     - 0.396
   * - pfet_01v8_lvt
     - 0.75
     - no
     - 5.29
     - 0.000377
     - 74400
     - 177000
     - 1.64
     - 0.396

Equal rise and fall resistance needs the p-channel width to be the ratio of
the two resistances per micron times the n-channel width. The lecture's
unit inverter is 2:1 (Lecture 28, slide at 00:40).

.. list-table:: Width of pfet_01v8_lvt for each micron of nfet_01v8_lvt at L = 0.35 um that gives equal rise and fall resistance, make study_devices
   :header-rows: 1

   * - pfet_01v8_lvt L (um)
     - tt 25 C
     - ss -40 C
   * - 0.35
     - 0.14
     - 0.21
   * - 0.45
     - 0.32
     - 1.11
   * - 0.48
     - 0.39
     - 1.63
   * - 0.52
     - 0.49
     - 2.36
   * - 0.6
     - 0.67
     - 4.05
   * - 0.65
     - 0.79
     - 5.27
   * - 0.75
     - 1.02
     - 7.98

Design and Analysis of VLSI Subsystems, Lecture 28, slide at 25:56, takes
R = 10 kΩ and C = 0.1 fF for its unit transistor. The table sets them beside
one n-channel finger of ovel_lv__inv_1 as context. They are not pass marks.

.. list-table:: Lecture 28's unit transistor beside one finger of nfet_01v8_lvt at 0.42 / 0.35 um, make study_devices
   :header-rows: 1

   * - Figure
     - Lecture 28, slide at 25:56
     - tt 25 C
     - ss -40 C
   * - R (kΩ)
     - 10
     - 1850
     - 22200
   * - C of the gate (fF)
     - 0.1
     - 0.611
     - 0.520
   * - RC (ps)
     - 1
     - 1130
     - 11500
