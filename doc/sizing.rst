Sizing of the threshold module
==============================

.. Written by python3 -m tallycheck sizing (tallycheck/sizing.py and tallycheck/sizing_report.py).
   Run the study again rather than editing this page.

The threshold module pulls its node N up through the pfet pm_m of the one low select line Dm and down through one nfet unit for each data bit that is high, and a comparator reads N against a replica node R made of whole pull-up units against pull-down units. This study chooses the unit, the size of the network's devices and the size of the comparator, so that the least margin of N against R, less the comparator's mean offset where it works against it, is at least 4.5 sigma of the paired decision plus the residual overdrive V_res at tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95, sf_025C_1v80, fs_025C_1v80 and ss_n40C_1v60. It also recomputes relation (3) of the checker paper for SKY130 and shows why the paper's inverter is not used.

You can repeat the study with ``make sizing`` or ``python3 -m tallycheck sizing``, which writes this page and the sizes file xschem/tc_bthr7_1_sizes.toml. The run that wrote this page took 189 s on 8 workers. ``--resume`` repeats only the verdict delays and what follows them, on the device, network and comparator runs that an earlier full run kept in build/sizing, and ``--reuse`` also reads the delay runs there whose decks have not changed. This page was written by a run with --reuse. Each part runs in its own ngspice process on one thread, with the kit's combined models, and every table names the corners that it comes from.

.. list-table:: Result (python3 -m tallycheck sizing, tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95, sf_025C_1v80, fs_025C_1v80 and ss_n40C_1v60)
   :header-rows: 1

   * - Figure
     - Value
   * - chosen design
     - pfet 0.84/0.18 um (half finger 0.42), nfet 0.7/0.5 um, network drawn 2 times larger, comparator at 16 times (misses the rule)
   * - block
     - 12 rows by 42 sites, 20.16 by 39.96 um, 806 um^2
   * - margin left over the rule
     - none, V_res was not found
   * - least margin in sigma
     - 3.36 at ss_n40C_1v60
   * - V_res
     - none in the sweep at ss_100C_1v60, for a verdict within 5 ns
   * - largest static current with CP high
     - 1745 uA, against the specification's stretch bound of 100 uA (missed)
   * - largest current with CP low
     - 3.66 nA
   * - least margin of N against R
     - 11.4 mV, against the stretch bound of 50.0 mV

The module
----------

pm_m is m - 0.5 pfet units, drawn as m - 1 whole fingers and one half finger of half the width. pm_0 is a half finger and pm_I one whole finger, and nm_0 to nm_7 are nfet units. R is 4 whole fingers against 4 nfet units, so R sits where N sits at a pull-down to pull-up ratio of one. N is above R while W is below the threshold m + 1 - I, and below R once W reaches it. Larger designs draw every network device with its W and L multiplied by the same factor, so each unit keeps its current and the module keeps one device, and one drain contact, for each nm_i.

CP switches the module. The replica's nfets take CP on their gates, and pm_I is driven by PI = NAND(CP, not I), so that no pull-up conducts while CP is low, when every D is high. The comparator is a pfet pair with an nfet mirror load, a second stage and an inverter to Q. The second stage's nfet has twice the W/L of a mirror device at its length and its pfet matches the tail device, so that at N = R the first stage's output sits at the mirror's level, which designs its systematic offset out. CP turns the bias branch on. While CP is low the bias node sits at VPWR, the second stage's output is pulled low so that Q is high, and the first stage's two outputs are shorted, so that each evaluation starts from a balanced stage. The pair and mirror are drawn 1, 2, 4, 8, 16 times the area of the first design, with their W/L kept.

The unit
--------

The units keep the pfet at 0.84/0.18 um and the nfet at W = 0.7 um, and vary the nfet's length, which moves R. A unit is kept for the search when R stays at or above 0.25 V at every corner, clear of 0.2 V at the lowest, and inside the comparator's input range at every corner. The range ends where the comparator's tail current has fallen to 50% of its largest as the common mode rises. Where no unit keeps both, the one with the highest least R among those inside the range is kept.

.. list-table:: R of each unit at one times and the comparator's input range (python3 -m tallycheck sizing, tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95, sf_025C_1v80, fs_025C_1v80 and ss_n40C_1v60)
   :header-rows: 1

   * - Unit
     - R tt V
     - R ss V
     - R ff V
     - R sf V
     - R fs V
     - R ssn40 V
     - kept
   * - nfet L 0.5
     - 0.473
     - 0.582
     - 0.415
     - 0.358
     - 0.637
     - 0.207
     - yes
   * - nfet L 0.55
     - 0.525
     - 0.662
     - 0.456
     - 0.394
     - 0.725
     - 0.226
     - no
   * - nfet L 0.6
     - 0.581
     - 0.751
     - 0.498
     - 0.431
     - 0.825
     - 0.246
     - no
   * - nfet L 0.65
     - 0.640
     - 0.842
     - 0.542
     - 0.469
     - 0.923
     - 0.266
     - no
   * - nfet L 0.7
     - 0.705
     - 0.920
     - 0.587
     - 0.508
     - 1.005
     - 0.287
     - no
   * - range ends
     - 0.663
     - 0.633
     - 0.679
     - 0.596
     - 0.732
     - 0.405
     - 

The design space
----------------

Every kept unit is run at every network scale with a comparator of every area. The margin left is the least margin less the adverse mean offset, less 4.5 sigma of the paired decision and V_res, at the corner where that is least. The block is counted by tallycheck/floorplan.py from the devices, and the chosen design is the smallest that meets the rule at every corner within 1000 um^2, or, if none does, the one with the most margin left. Delays are the slowest verdict at tt and ss, from CP rising or from Dm falling, nominal and at the rule's bound, and capacitances are those of each input at tt_025C_1v80 (the largest of the X inputs).

.. list-table:: Every candidate (python3 -m tallycheck sizing, tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95, sf_025C_1v80, fs_025C_1v80 and ss_n40C_1v60)
   :header-rows: 1

   * - Candidate
     - block
     - um^2
     - least sigma
     - left mV
     - at
     - V_res
     - static uA
     - CP low nA
     - D0 to D7 fF
     - X fF
     - CP fF
     - delay tt ns
     - delay ss ns
     - bound tt ns
     - bound ss ns
     - Note
   * - nfet L 0.5, network x1, comparator x1
     - 8 x 36
     - 460
     - 1.48
     - none
     - 
     - none in the sweep
     - 1860
     - 6.02
     - 2.6 0.5 1.6 2.6 3.7 4.7 5.7 6.8
     - 2.0
     - 15.3
     - 4.71
     - 7.95
     - not settled
     - not settled
     - 
   * - nfet L 0.5, network x1, comparator x2
     - 8 x 37
     - 473
     - 1.90
     - none
     - 
     - none in the sweep
     - 1856
     - 6.03
     - 2.6 0.5 1.6 2.6 3.7 4.7 5.7 6.8
     - 2.0
     - 15.3
     - 10.55
     - 10.58
     - not settled
     - not settled
     - 
   * - nfet L 0.5, network x1, comparator x4
     - 9 x 35
     - 503
     - 2.25
     - none
     - 
     - none in the sweep
     - 1855
     - 6.03
     - 2.6 0.5 1.6 2.6 3.7 4.7 5.7 6.8
     - 2.0
     - 15.3
     - not settled
     - not settled
     - not settled
     - not settled
     - 
   * - nfet L 0.5, network x1, comparator x8
     - 10 x 37
     - 591
     - 2.51
     - none
     - 
     - none in the sweep
     - 1852
     - 6.05
     - 2.6 0.5 1.6 2.6 3.7 4.7 5.7 6.8
     - 2.0
     - 15.3
     - not settled
     - not settled
     - not settled
     - not settled
     - 
   * - nfet L 0.5, network x1, comparator x16
     - 12 x 42
     - 806
     - 2.67
     - none
     - 
     - none in the sweep
     - 1849
     - 6.06
     - 2.6 0.5 1.6 2.6 3.7 4.7 5.7 6.8
     - 2.0
     - 15.3
     - not settled
     - not settled
     - not settled
     - not settled
     - 
   * - nfet L 0.5, network x2, comparator x1
     - 9 x 33
     - 475
     - 1.10
     - none
     - 
     - none in the sweep
     - 1756
     - 3.62
     - 3.5 1.7 5.0 8.3 11.6 14.9 18.1 21.3
     - 7.2
     - 39.7
     - 4.92
     - 7.45
     - not settled
     - not settled
     - 
   * - nfet L 0.5, network x2, comparator x2
     - 9 x 33
     - 475
     - 1.59
     - none
     - 
     - none in the sweep
     - 1751
     - 3.63
     - 3.5 1.7 5.0 8.3 11.6 14.9 18.1 21.3
     - 7.2
     - 39.7
     - 10.68
     - 11.30
     - not settled
     - not settled
     - 
   * - nfet L 0.5, network x2, comparator x4
     - 10 x 35
     - 559
     - 2.18
     - none
     - 
     - none in the sweep
     - 1750
     - 3.64
     - 3.5 1.7 5.0 8.3 11.6 14.9 18.1 21.3
     - 7.2
     - 39.7
     - not settled
     - not settled
     - not settled
     - not settled
     - 
   * - nfet L 0.5, network x2, comparator x8
     - 10 x 42
     - 671
     - 2.80
     - none
     - 
     - none in the sweep
     - 1747
     - 3.65
     - 3.5 1.7 5.0 8.3 11.6 14.9 18.1 21.3
     - 7.2
     - 39.7
     - not settled
     - not settled
     - not settled
     - not settled
     - 
   * - nfet L 0.5, network x2, comparator x16
     - 12 x 42
     - 806
     - 3.36
     - none
     - 
     - none in the sweep
     - 1745
     - 3.66
     - 3.5 1.7 5.0 8.3 11.6 14.9 18.1 21.3
     - 7.2
     - 39.7
     - not settled
     - not settled
     - not settled
     - not settled
     - chosen
   * - nfet L 0.5, network x3, comparator x1
     - 10 x 35
     - 559
     - 0.93
     - none
     - 
     - none in the sweep
     - 1753
     - 3.64
     - 5.0 3.2 10.3 17.2 23.9 30.6 37.3 43.9
     - 16.4
     - 81.4
     - 5.14
     - 7.75
     - not settled
     - not settled
     - 
   * - nfet L 0.5, network x3, comparator x2
     - 9 x 37
     - 532
     - 1.40
     - none
     - 
     - none in the sweep
     - 1749
     - 3.64
     - 5.0 3.2 10.3 17.2 23.9 30.6 37.3 43.9
     - 16.4
     - 81.4
     - 11.02
     - 12.72
     - not settled
     - not settled
     - 
   * - nfet L 0.5, network x3, comparator x4
     - 10 x 35
     - 559
     - 1.92
     - none
     - 
     - none in the sweep
     - 1747
     - 3.65
     - 5.0 3.2 10.3 17.2 23.9 30.6 37.3 43.9
     - 16.4
     - 81.4
     - not settled
     - 18.78
     - not settled
     - not settled
     - 
   * - nfet L 0.5, network x3, comparator x8
     - 11 x 39
     - 686
     - 2.58
     - none
     - 
     - none in the sweep
     - 1744
     - 3.66
     - 5.0 3.2 10.3 17.2 23.9 30.6 37.3 43.9
     - 16.4
     - 81.4
     - not settled
     - not settled
     - not settled
     - not settled
     - 
   * - nfet L 0.5, network x3, comparator x16
     - 12 x 46
     - 882
     - 3.33
     - none
     - 
     - none in the sweep
     - 1742
     - 3.68
     - 5.0 3.2 10.3 17.2 23.9 30.6 37.3 43.9
     - 16.4
     - 81.4
     - not settled
     - not settled
     - not settled
     - not settled
     - 
   * - nfet L 0.5, network x4, comparator x1
     - 10 x 39
     - 623
     - 0.83
     - none
     - 
     - none in the sweep
     - 1731
     - 3.65
     - 7.0 5.0 17.9 29.6 41.3 52.8 64.4 75.8
     - 29.4
     - 140.8
     - 5.37
     - 8.02
     - not settled
     - not settled
     - 
   * - nfet L 0.5, network x4, comparator x2
     - 10 x 39
     - 623
     - 1.27
     - none
     - 
     - none in the sweep
     - 1727
     - 3.66
     - 7.0 5.0 17.9 29.6 41.3 52.8 64.4 75.8
     - 29.4
     - 140.8
     - 11.36
     - 13.97
     - not settled
     - not settled
     - 
   * - nfet L 0.5, network x4, comparator x4
     - 10 x 40
     - 639
     - 1.80
     - none
     - 
     - none in the sweep
     - 1725
     - 3.66
     - 7.0 5.0 17.9 29.6 41.3 52.8 64.4 75.8
     - 29.4
     - 140.8
     - not settled
     - 17.72
     - not settled
     - not settled
     - 
   * - nfet L 0.5, network x4, comparator x8
     - 12 x 42
     - 806
     - 2.48
     - none
     - 
     - none in the sweep
     - 1722
     - 3.68
     - 7.0 5.0 17.9 29.6 41.3 52.8 64.4 75.8
     - 29.4
     - 140.8
     - not settled
     - not settled
     - not settled
     - not settled
     - 
   * - nfet L 0.5, network x4, comparator x16
     - 13 x 46
     - 956
     - 3.31
     - none
     - 
     - none in the sweep
     - 1720
     - 3.69
     - 7.0 5.0 17.9 29.6 41.3 52.8 64.4 75.8
     - 29.4
     - 140.8
     - not settled
     - not settled
     - not settled
     - not settled
     - 
   * - nfet L 0.5, network x6, comparator x1
     - 12 x 51
     - 978
     - 0.70
     - none
     - 
     - none in the sweep
     - 1728
     - 3.67
     - 12.8 10.8 38.8 64.7 90.1 115.4 140.8 165.8
     - 64.7
     - 304.1
     - 5.80
     - 8.55
     - not settled
     - not settled
     - 
   * - nfet L 0.5, network x6, comparator x2
     - 12 x 51
     - 978
     - 1.09
     - none
     - 
     - none in the sweep
     - 1724
     - 3.67
     - 12.8 10.8 38.8 64.7 90.1 115.4 140.8 165.8
     - 64.7
     - 304.1
     - not settled
     - 16.20
     - not settled
     - not settled
     - 
   * - nfet L 0.5, network x6, comparator x4
     - 12 x 51
     - 978
     - 1.62
     - none
     - 
     - none in the sweep
     - 1722
     - 3.68
     - 12.8 10.8 38.8 64.7 90.1 115.4 140.8 165.8
     - 64.7
     - 304.1
     - not settled
     - 19.25
     - not settled
     - not settled
     - 
   * - nfet L 0.5, network x6, comparator x8
     - 14 x 50
     - 1119
     - 2.36
     - none
     - 
     - none in the sweep
     - 1719
     - 3.69
     - 12.8 10.8 38.8 64.7 90.1 115.4 140.8 165.8
     - 64.7
     - 304.1
     - not settled
     - not settled
     - not settled
     - not settled
     - 
   * - nfet L 0.5, network x6, comparator x16
     - 15 x 55
     - 1319
     - 3.32
     - none
     - 
     - none in the sweep
     - 1717
     - 3.71
     - 12.8 10.8 38.8 64.7 90.1 115.4 140.8 165.8
     - 64.7
     - 304.1
     - not settled
     - not settled
     - not settled
     - not settled
     - 

The least margin in sigma of every candidate at each corner follows, with the margin left over 4.5 sigma alone and over the whole rule, as sigma / mV / mV.

.. list-table:: Every candidate at each corner (python3 -m tallycheck sizing, tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95, sf_025C_1v80, fs_025C_1v80 and ss_n40C_1v60)
   :header-rows: 1

   * - Candidate
     - tt
     - ss
     - ff
     - sf
     - fs
     - ssn40
   * - nfet L 0.5, network x1, comparator x1
     - 3.18 / -17.4 / none
     - 2.80 / -36.7 / none
     - 2.86 / -19.8 / none
     - 2.29 / -27.9 / none
     - 3.50 / -18.2 / none
     - 1.48 / -32.9 / none
   * - nfet L 0.5, network x1, comparator x2
     - 3.63 / -10.1 / none
     - 2.98 / -31.1 / none
     - 3.52 / -9.6 / none
     - 2.70 / -19.3 / none
     - 3.72 / -13.3 / none
     - 1.90 / -22.8 / none
   * - nfet L 0.5, network x1, comparator x4
     - 3.94 / -6.0 / none
     - 3.10 / -27.9 / none
     - 4.04 / -3.9 / none
     - 3.01 / -14.3 / none
     - 3.84 / -11.0 / none
     - 2.25 / -17.0 / none
   * - nfet L 0.5, network x1, comparator x8
     - 4.14 / -3.7 / none
     - 3.17 / -26.0 / none
     - 4.43 / -0.6 / none
     - 3.24 / -11.3 / none
     - 3.90 / -9.9 / none
     - 2.51 / -13.7 / none
   * - nfet L 0.5, network x1, comparator x16
     - 4.26 / -2.4 / none
     - 3.22 / -24.7 / none
     - 4.65 / 1.1 / none
     - 3.38 / -9.6 / none
     - 3.92 / -9.4 / none
     - 2.67 / -11.9 / none
   * - nfet L 0.5, network x2, comparator x1
     - 3.06 / -14.3 / none
     - 2.96 / -17.7 / none
     - 2.45 / -21.3 / none
     - 2.14 / -23.8 / none
     - 3.60 / -10.1 / none
     - 1.10 / -31.8 / none
   * - nfet L 0.5, network x2, comparator x2
     - 3.90 / -4.7 / none
     - 3.58 / -8.9 / none
     - 3.30 / -9.3 / none
     - 2.89 / -12.5 / none
     - 4.45 / -0.5 / none
     - 1.59 / -19.7 / none
   * - nfet L 0.5, network x2, comparator x4
     - 4.71 / 1.4 / none
     - 4.07 / -3.7 / none
     - 4.18 / -2.0 / none
     - 3.64 / -5.4 / none
     - 5.16 / 5.2 / none
     - 2.18 / -11.9 / none
   * - nfet L 0.5, network x2, comparator x8
     - 5.39 / 5.0 / none
     - 4.42 / -0.6 / none
     - 5.04 / 2.8 / none
     - 4.34 / -0.9 / none
     - 5.67 / 8.3 / none
     - 2.80 / -6.9 / none
   * - nfet L 0.5, network x2, comparator x16
     - 5.89 / 7.2 / none
     - 4.67 / 1.3 / none
     - 5.78 / 5.7 / none
     - 4.91 / 1.9 / none
     - 5.97 / 10.0 / none
     - 3.36 / -3.9 / none
   * - nfet L 0.5, network x3, comparator x1
     - 2.83 / -15.3 / none
     - 2.87 / -15.9 / none
     - 2.19 / -22.9 / none
     - 1.96 / -24.1 / none
     - 3.25 / -12.6 / none
     - 0.93 / -32.4 / none
   * - nfet L 0.5, network x3, comparator x2
     - 3.79 / -4.8 / none
     - 3.75 / -5.7 / none
     - 3.05 / -10.4 / none
     - 2.77 / -12.0 / none
     - 4.32 / -1.3 / none
     - 1.40 / -20.1 / none
   * - nfet L 0.5, network x3, comparator x4
     - 4.89 / 2.1 / none
     - 4.61 / 0.7 / none
     - 4.07 / -2.3 / none
     - 3.70 / -4.3 / none
     - 5.47 / 5.8 / none
     - 1.92 / -12.1 / none
   * - nfet L 0.5, network x3, comparator x8
     - 6.01 / 6.5 / none
     - 5.36 / 4.7 / none
     - 5.24 / 3.1 / none
     - 4.72 / 0.9 / none
     - 6.54 / 10.2 / none
     - 2.58 / -6.7 / none
   * - nfet L 0.5, network x3, comparator x16
     - 6.99 / 9.2 / none
     - 5.96 / 7.1 / none
     - 6.45 / 6.7 / none
     - 5.70 / 4.2 / none
     - 7.36 / 12.8 / none
     - 3.33 / -3.2 / none
   * - nfet L 0.5, network x4, comparator x1
     - 2.72 / -15.8 / none
     - 2.73 / -16.1 / none
     - 2.05 / -23.8 / none
     - 1.88 / -24.2 / none
     - 3.08 / -13.9 / none
     - 0.83 / -33.1 / none
   * - nfet L 0.5, network x4, comparator x2
     - 3.73 / -5.0 / none
     - 3.72 / -5.3 / none
     - 2.90 / -11.1 / none
     - 2.71 / -11.9 / none
     - 4.21 / -2.1 / none
     - 1.27 / -20.4 / none
   * - nfet L 0.5, network x4, comparator x4
     - 4.97 / 2.3 / none
     - 4.81 / 1.7 / none
     - 3.96 / -2.7 / none
     - 3.72 / -3.8 / none
     - 5.57 / 5.8 / none
     - 1.80 / -12.3 / none
   * - nfet L 0.5, network x4, comparator x8
     - 6.38 / 7.1 / none
     - 5.92 / 6.2 / none
     - 5.28 / 3.0 / none
     - 4.94 / 1.7 / none
     - 7.05 / 10.9 / none
     - 2.48 / -6.7 / none
   * - nfet L 0.5, network x4, comparator x16
     - 7.78 / 10.2 / none
     - 6.89 / 9.1 / none
     - 6.80 / 6.9 / none
     - 6.24 / 5.3 / none
     - 8.39 / 13.9 / none
     - 3.31 / -3.0 / none
   * - nfet L 0.5, network x6, comparator x1
     - 2.65 / -16.0 / none
     - 2.47 / -17.5 / none
     - 2.00 / -23.9 / none
     - 1.84 / -24.0 / none
     - 2.93 / -15.1 / none
     - 0.70 / -34.1 / none
   * - nfet L 0.5, network x6, comparator x2
     - 3.70 / -5.0 / none
     - 3.50 / -6.2 / none
     - 2.87 / -11.0 / none
     - 2.70 / -11.6 / none
     - 4.09 / -2.8 / none
     - 1.09 / -21.4 / none
   * - nfet L 0.5, network x6, comparator x4
     - 5.07 / 2.6 / none
     - 4.78 / 1.3 / none
     - 3.99 / -2.5 / none
     - 3.79 / -3.3 / none
     - 5.61 / 5.5 / none
     - 1.62 / -12.8 / none
   * - nfet L 0.5, network x6, comparator x8
     - 6.81 / 7.7 / none
     - 6.31 / 6.4 / none
     - 5.47 / 3.5 / none
     - 5.24 / 2.5 / none
     - 7.52 / 11.2 / none
     - 2.36 / -6.8 / none
   * - nfet L 0.5, network x6, comparator x16
     - 8.80 / 11.2 / none
     - 7.94 / 9.8 / none
     - 7.35 / 7.6 / none
     - 6.97 / 6.4 / none
     - 9.62 / 14.9 / none
     - 3.32 / -2.7 / none

Margins of the chosen design
----------------------------

100 copies of the network and 100 copies of the comparator, each device with its own mismatch from the kit's _mm corners and a fixed seed for each corner, are paired copy for copy. For each state beside a threshold the decision variable is the distance of N - R from the copy's offset, on the side that the state asks for. The comparator's offsets are taken at the replica level of the unit at one times. The table gives the state of least margin in sigma at each corner, with the sigma of N - R, the sigma of the offset and their root sum of squares beside the paired sigma, and the wrong decisions over every state and copy.

.. list-table:: Least margin in sigma of the chosen design (python3 -m tallycheck sizing, tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95, sf_025C_1v80, fs_025C_1v80 and ss_n40C_1v60)
   :header-rows: 1

   * - Corner
     - state
     - margin mV
     - offset mean mV
     - paired sigma mV
     - sigma N - R mV
     - sigma offset mV
     - root sum of squares mV
     - in sigma
     - left over the rule mV
     - wrong decisions
   * - tt_025C_1v80
     - m = 6, I = 0, W = 7
     - 30.6
     - 0.15
     - 5.19
     - 4.50
     - 2.08
     - 4.96
     - 5.89
     - none
     - 0 of 3000
   * - ss_100C_1v60
     - m = 6, I = 0, W = 7
     - 36.3
     - -0.80
     - 7.60
     - 7.04
     - 2.03
     - 7.32
     - 4.67
     - none
     - 0 of 3000
   * - ff_n40C_1v95
     - m = 7, I = 1, W = 7
     - 26.2
     - -0.27
     - 4.49
     - 3.63
     - 2.32
     - 4.31
     - 5.78
     - none
     - 0 of 3000
   * - sf_025C_1v80
     - m = 7, I = 1, W = 7
     - 23.8
     - -0.63
     - 4.73
     - 3.90
     - 2.15
     - 4.45
     - 4.91
     - none
     - 0 of 3000
   * - fs_025C_1v80
     - m = 6, I = 0, W = 7
     - 40.4
     - -0.04
     - 6.76
     - 6.38
     - 2.38
     - 6.81
     - 5.97
     - none
     - 0 of 3000
   * - ss_n40C_1v60
     - m = 7, I = 0, W = 7
     - 12.0
     - 0.33
     - 3.46
     - 2.70
     - 2.20
     - 3.49
     - 3.36
     - none
     - 0 of 3000

Static current
--------------

While CP is high the module draws static current whenever a pull-up and a pull-down conduct, and in the replica and the comparator. The table gives the largest over the legal inputs of each data weight W, and the largest with CP low over every X low or high and either I, which is leakage. The comparator's share is the mean over its mismatch copies.

.. list-table:: Static current in uA of the chosen design by data weight (python3 -m tallycheck sizing, tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95, sf_025C_1v80, fs_025C_1v80 and ss_n40C_1v60)
   :header-rows: 1

   * - W
     - tt
     - ss
     - ff
     - sf
     - fs
     - ssn40
   * - 0
     - 623
     - 390
     - 903
     - 553
     - 675
     - 321
   * - 1
     - 655
     - 396
     - 977
     - 612
     - 688
     - 400
   * - 2
     - 830
     - 496
     - 1256
     - 797
     - 851
     - 549
   * - 3
     - 1002
     - 594
     - 1526
     - 974
     - 1015
     - 609
   * - 4
     - 1158
     - 689
     - 1705
     - 1054
     - 1174
     - 614
   * - 5
     - 1204
     - 765
     - 1729
     - 1065
     - 1309
     - 616
   * - 6
     - 1214
     - 781
     - 1739
     - 1070
     - 1344
     - 617
   * - 7
     - 1220
     - 787
     - 1745
     - 1073
     - 1355
     - 618
   * - CP low, nA
     - 0.59
     - 3.66
     - 0.14
     - 0.10
     - 3.07
     - 0.03

Input capacitance
-----------------

At tt_025C_1v80 each D line falls in turn with every X low and the I pin high, then each X rises with D7 low, and CP rises with every D high. The capacitance is the charge that the input's source delivers over its edge and the settling after it, over VDD.

As a hand check, the pfets on D7 have 3.93 um^2 of gate, which at Cox for the kit's 4.23 nm oxide is 32.1 fF. The 21.3 fF measured is less, because each device is off for part of the swing.

.. list-table:: Input capacitance of the chosen design in fF (python3 -m tallycheck sizing, tt_025C_1v80)
   :header-rows: 1

   * - Input
     - fF
   * - D0
     - 3.5
   * - D1
     - 1.7
   * - D2
     - 5.0
   * - D3
     - 8.3
   * - D4
     - 11.6
   * - D5
     - 14.9
   * - D6
     - 18.1
   * - D7
     - 21.3
   * - X1
     - 7.2
   * - X2
     - 7.2
   * - X3
     - 7.2
   * - X4
     - 7.2
   * - X5
     - 7.2
   * - X6
     - 7.2
   * - X7
     - 7.2
   * - CP
     - 39.7

Verdict delay
-------------

The delay run takes the states of the slowest verdicts in turn, each from the precharge state (CP low, every D high, X and I set for 3 ns). Once Dm falls with CP still low and CP rises 3 ns later, and once CP rises first and Dm falls 3 ns later. Q drives 5 fF, and the delay runs from CP or Dm passing 50% to the last pass of Q through 50%. Copies of the module with an offset between N and the comparator leave each overdrive of the sweep at the corner's state of least margin where Q must be high, and at the one where Q must be low. V_res is the least overdrive at which both verdicts settle within 5 ns at ss_100C_1v60 and ss_n40C_1v60, taken at the corner that needs more, and a module at the rule's bound is one with V_res left on the slower side.

.. list-table:: Slowest verdict of the chosen design in ns (python3 -m tallycheck sizing, tt_025C_1v80, ss_100C_1v60 and ss_n40C_1v60)
   :header-rows: 1

   * - Corner
     - from CP
     - state
     - from Dm
     - state
     - at the rule's bound
   * - tt_025C_1v80
     - not settled
     - m = 7, I = 1, W = 6
     - not settled
     - m = 7, I = 1, W = 6
     - not settled
   * - ss_100C_1v60
     - not settled
     - m = 7, I = 1, W = 6
     - not settled
     - m = 7, I = 1, W = 6
     - not settled
   * - ss_n40C_1v60
     - not settled
     - m = 7, I = 1, W = 6
     - not settled
     - m = 7, I = 1, W = 6
     - not settled

.. list-table:: Verdict delay in ns against the overdrive at the states of least margin (python3 -m tallycheck sizing, tt_025C_1v80, ss_100C_1v60 and ss_n40C_1v60)
   :header-rows: 1

   * - Overdrive mV
     - tt, Q high, m = 7, I = 1, W = 7
     - tt, Q low, m = 7, I = 0, W = 7
     - ss, Q high, m = 7, I = 1, W = 7
     - ss, Q low, m = 7, I = 0, W = 7
     - ssn40, Q high, m = 7, I = 1, W = 7
     - ssn40, Q low, m = 7, I = 0, W = 7
   * - 0.5
     - 6.67
     - not settled
     - 17.38
     - not settled
     - 15.43
     - not settled
   * - 1
     - 6.62
     - not settled
     - 17.03
     - not settled
     - 12.46
     - not settled
   * - 2
     - 6.54
     - not settled
     - 16.41
     - not settled
     - 9.34
     - not settled
   * - 4
     - 6.37
     - not settled
     - 15.33
     - not settled
     - 0.00
     - not settled
   * - 8
     - 6.06
     - not settled
     - 13.53
     - not settled
     - 0.00
     - not settled
   * - 13
     - 5.67
     - not settled
     - 11.51
     - not settled
     - 0.00
     - 1.91

The decoder's evaluation delay at the chosen module's line loads comes from the decoder bench (benches/decoder_load.sp, the function behind python3 -m tallycheck decoder-load), with 10 fF of wire and 2 modules on each line.

.. list-table:: The decoder at the chosen module's line loads (python3 -m tallycheck sizing, tt_025C_1v80 and ss_100C_1v60)
   :header-rows: 1

   * - Line
     - load fF
     - evaluation ps tt_025C_1v80
     - precharge ps tt_025C_1v80
     - evaluation ps ss_100C_1v60
     - precharge ps ss_100C_1v60
   * - D0
     - 17.1
     - 263
     - 485
     - 456
     - 634
   * - D1
     - 13.4
     - 240
     - 431
     - 421
     - 567
   * - D2
     - 20.0
     - 290
     - 318
     - 500
     - 423
   * - D3
     - 26.6
     - 344
     - 372
     - 590
     - 492
   * - D4
     - 33.2
     - 384
     - 312
     - 657
     - 417
   * - D5
     - 39.7
     - 437
     - 348
     - 745
     - 463
   * - D6
     - 46.2
     - 478
     - 314
     - 816
     - 421
   * - D7
     - 52.6
     - 521
     - 343
     - 886
     - 454

Select lines stuck high
-----------------------

A select line stuck high (Appendix A.1, item 2, of the checker paper) or a stuck-on pull-up of a line leaves every D high while CP is high. With the I pin low and W = 1, pm_I meets one pull-down unit, which is R's own ratio, so N sits on R and the comparator's offset decides. With the I pin high and W = 0 no device drives N, and the operating point below is set by leakage, which a floating N reaches only over a time that this study does not run.

.. list-table:: Every D high on the nominal chosen design (python3 -m tallycheck sizing, tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95, sf_025C_1v80, fs_025C_1v80 and ss_n40C_1v60)
   :header-rows: 1

   * - State
     - Corner
     - N - R mV
     - Q
   * - I = 0, W = 1
     - tt_025C_1v80
     - -0.00
     - low
   * - I = 0, W = 1
     - ss_100C_1v60
     - -0.02
     - low
   * - I = 0, W = 1
     - ff_n40C_1v95
     - -0.00
     - low
   * - I = 0, W = 1
     - sf_025C_1v80
     - 0.00
     - low
   * - I = 0, W = 1
     - fs_025C_1v80
     - -0.01
     - low
   * - I = 0, W = 1
     - ss_n40C_1v60
     - 0.00
     - low
   * - I = 1, W = 0
     - tt_025C_1v80
     - 1050.04
     - low
   * - I = 1, W = 0
     - ss_100C_1v60
     - 1135.35
     - low
   * - I = 1, W = 0
     - ff_n40C_1v95
     - 1213.90
     - low
   * - I = 1, W = 0
     - sf_025C_1v80
     - 1104.37
     - low
   * - I = 1, W = 0
     - fs_025C_1v80
     - 966.85
     - low
   * - I = 1, W = 0
     - ss_n40C_1v60
     - 1115.74
     - low

Device parameters
-----------------

KP and Vt come from DC sweeps of nfet_01v8 and pfet_01v8 at W = 1 um and every length that a candidate unit uses. Voltages and currents are taken as magnitudes. The square-law fit draws a line through the square root of the drain current against Vgs, with Vds at VDD and Vgs from 0.6 VDD to 1 VDD. The second method fits the linear region at a Vds of 50 mV, from the tangent at the largest transconductance. KP is in uA/V^2 and Vt in V, the pfet's with its sign. Relations (3) and (4) use both devices at full gate drive, so the full-drive fit is the one they take. Its Vt is an effective parameter of the square law at full drive, not the device's threshold, so the constant-current threshold, the Vgs at which the same sweep carries 100 nA times W/L, is printed beside it. At tt_025C_1v80 the two methods differ by up to 228% in KP and 438 mV in Vt, where velocity saturation and the loss of mobility take the devices away from the square law.

.. list-table:: KP and Vt at tt_025C_1v80 (python3 -m tallycheck sizing, tt_025C_1v80)
   :header-rows: 1

   * - Device
     - L um
     - KP full drive
     - effective Vt full drive
     - constant-current threshold
     - KP linear
     - Vt linear
   * - nfet
     - 0.15
     - 62.7
     - 0.300
     - 0.600
     - 205.5
     - 0.737
   * - nfet
     - 0.18
     - 71.4
     - 0.363
     - 0.598
     - 207.0
     - 0.715
   * - nfet
     - 0.36
     - 105.1
     - 0.424
     - 0.577
     - 219.3
     - 0.656
   * - nfet
     - 0.5
     - 122.1
     - 0.454
     - 0.576
     - 226.5
     - 0.646
   * - nfet
     - 0.54
     - 123.4
     - 0.450
     - 0.570
     - 226.6
     - 0.640
   * - nfet
     - 0.55
     - 123.7
     - 0.450
     - 0.569
     - 226.6
     - 0.638
   * - nfet
     - 0.6
     - 125.2
     - 0.445
     - 0.563
     - 226.9
     - 0.632
   * - nfet
     - 0.65
     - 126.7
     - 0.441
     - 0.558
     - 227.4
     - 0.628
   * - nfet
     - 0.7
     - 128.1
     - 0.438
     - 0.553
     - 227.9
     - 0.624
   * - nfet
     - 0.72
     - 128.7
     - 0.437
     - 0.551
     - 228.2
     - 0.622
   * - nfet
     - 1
     - 135.9
     - 0.430
     - 0.535
     - 231.0
     - 0.611
   * - nfet
     - 1.08
     - 138.0
     - 0.432
     - 0.533
     - 232.0
     - 0.607
   * - nfet
     - 1.1
     - 138.5
     - 0.433
     - 0.532
     - 232.3
     - 0.606
   * - nfet
     - 1.2
     - 140.9
     - 0.436
     - 0.530
     - 233.5
     - 0.602
   * - nfet
     - 1.3
     - 142.9
     - 0.439
     - 0.528
     - 234.6
     - 0.598
   * - nfet
     - 1.4
     - 144.7
     - 0.441
     - 0.527
     - 235.6
     - 0.595
   * - nfet
     - 1.5
     - 146.3
     - 0.443
     - 0.526
     - 236.6
     - 0.593
   * - nfet
     - 1.65
     - 148.4
     - 0.446
     - 0.524
     - 237.8
     - 0.590
   * - nfet
     - 1.8
     - 150.2
     - 0.449
     - 0.523
     - 238.9
     - 0.587
   * - nfet
     - 1.95
     - 151.7
     - 0.451
     - 0.522
     - 239.9
     - 0.585
   * - nfet
     - 2
     - 152.1
     - 0.451
     - 0.521
     - 240.2
     - 0.585
   * - nfet
     - 2.1
     - 152.9
     - 0.453
     - 0.521
     - 239.7
     - 0.583
   * - nfet
     - 2.2
     - 153.6
     - 0.455
     - 0.521
     - 239.3
     - 0.581
   * - nfet
     - 2.4
     - 154.7
     - 0.458
     - 0.520
     - 238.7
     - 0.579
   * - nfet
     - 2.6
     - 155.4
     - 0.460
     - 0.519
     - 238.3
     - 0.577
   * - nfet
     - 2.8
     - 156.0
     - 0.462
     - 0.519
     - 238.1
     - 0.576
   * - nfet
     - 3
     - 156.4
     - 0.463
     - 0.519
     - 238.1
     - 0.574
   * - nfet
     - 3.3
     - 156.8
     - 0.465
     - 0.519
     - 238.1
     - 0.573
   * - nfet
     - 3.6
     - 157.1
     - 0.466
     - 0.518
     - 238.2
     - 0.572
   * - nfet
     - 3.9
     - 157.3
     - 0.467
     - 0.518
     - 238.3
     - 0.571
   * - nfet
     - 4.2
     - 157.8
     - 0.468
     - 0.517
     - 238.5
     - 0.570
   * - pfet
     - 0.15
     - 25.3
     - -0.368
     - -0.520
     - 40.7
     - -0.729
   * - pfet
     - 0.18
     - 33.9
     - -0.582
     - -0.678
     - 43.8
     - -0.772
   * - pfet
     - 0.36
     - 48.4
     - -0.831
     - -0.869
     - 55.6
     - -0.888
   * - pfet
     - 0.5
     - 54.0
     - -0.873
     - -0.899
     - 60.6
     - -0.912
   * - pfet
     - 0.54
     - 55.1
     - -0.883
     - -0.908
     - 61.7
     - -0.919
   * - pfet
     - 0.55
     - 55.3
     - -0.885
     - -0.909
     - 61.9
     - -0.920
   * - pfet
     - 0.6
     - 56.3
     - -0.892
     - -0.915
     - 63.0
     - -0.927
   * - pfet
     - 0.65
     - 57.1
     - -0.897
     - -0.920
     - 64.0
     - -0.932
   * - pfet
     - 0.7
     - 57.7
     - -0.901
     - -0.923
     - 64.9
     - -0.936
   * - pfet
     - 0.72
     - 58.0
     - -0.903
     - -0.924
     - 65.2
     - -0.937
   * - pfet
     - 1
     - 58.8
     - -0.913
     - -0.935
     - 68.1
     - -0.951
   * - pfet
     - 1.08
     - 60.0
     - -0.918
     - -0.938
     - 68.8
     - -0.954
   * - pfet
     - 1.1
     - 60.3
     - -0.919
     - -0.938
     - 68.9
     - -0.954
   * - pfet
     - 1.2
     - 61.1
     - -0.924
     - -0.941
     - 69.6
     - -0.957
   * - pfet
     - 1.3
     - 61.5
     - -0.927
     - -0.943
     - 70.1
     - -0.959
   * - pfet
     - 1.4
     - 61.6
     - -0.930
     - -0.945
     - 70.6
     - -0.961
   * - pfet
     - 1.5
     - 61.6
     - -0.932
     - -0.947
     - 71.0
     - -0.963
   * - pfet
     - 1.65
     - 61.3
     - -0.934
     - -0.949
     - 71.6
     - -0.965
   * - pfet
     - 1.8
     - 61.0
     - -0.935
     - -0.950
     - 72.0
     - -0.967
   * - pfet
     - 1.95
     - 60.6
     - -0.936
     - -0.952
     - 72.4
     - -0.968
   * - pfet
     - 2
     - 60.4
     - -0.937
     - -0.952
     - 72.5
     - -0.969
   * - pfet
     - 2.1
     - 60.4
     - -0.937
     - -0.952
     - 72.6
     - -0.969
   * - pfet
     - 2.2
     - 60.3
     - -0.937
     - -0.952
     - 72.8
     - -0.970
   * - pfet
     - 2.4
     - 60.3
     - -0.938
     - -0.952
     - 73.0
     - -0.970
   * - pfet
     - 2.6
     - 60.2
     - -0.939
     - -0.952
     - 73.2
     - -0.971
   * - pfet
     - 2.8
     - 60.2
     - -0.939
     - -0.952
     - 73.4
     - -0.972
   * - pfet
     - 3
     - 60.1
     - -0.939
     - -0.952
     - 73.6
     - -0.972
   * - pfet
     - 3.3
     - 60.0
     - -0.940
     - -0.952
     - 73.8
     - -0.973
   * - pfet
     - 3.6
     - 60.0
     - -0.940
     - -0.952
     - 73.9
     - -0.974
   * - pfet
     - 3.9
     - 60.0
     - -0.941
     - -0.952
     - 74.1
     - -0.974
   * - pfet
     - 4.2
     - 59.9
     - -0.941
     - -0.952
     - 74.2
     - -0.975

.. list-table:: KP and Vt at ss_100C_1v60 (python3 -m tallycheck sizing, ss_100C_1v60)
   :header-rows: 1

   * - Device
     - L um
     - KP full drive
     - effective Vt full drive
     - constant-current threshold
     - KP linear
     - Vt linear
   * - nfet
     - 0.15
     - 65.2
     - 0.462
     - 0.587
     - 139.1
     - 0.710
   * - nfet
     - 0.18
     - 69.8
     - 0.472
     - 0.577
     - 139.7
     - 0.683
   * - nfet
     - 0.36
     - 91.7
     - 0.476
     - 0.551
     - 151.3
     - 0.630
   * - nfet
     - 0.5
     - 100.2
     - 0.486
     - 0.546
     - 154.4
     - 0.619
   * - nfet
     - 0.54
     - 100.4
     - 0.478
     - 0.539
     - 154.6
     - 0.611
   * - nfet
     - 0.55
     - 100.5
     - 0.477
     - 0.538
     - 154.7
     - 0.609
   * - nfet
     - 0.6
     - 100.8
     - 0.469
     - 0.530
     - 155.0
     - 0.601
   * - nfet
     - 0.65
     - 101.3
     - 0.462
     - 0.524
     - 155.4
     - 0.595
   * - nfet
     - 0.7
     - 101.8
     - 0.457
     - 0.519
     - 155.9
     - 0.589
   * - nfet
     - 0.72
     - 102.0
     - 0.455
     - 0.517
     - 156.0
     - 0.587
   * - nfet
     - 1
     - 105.1
     - 0.437
     - 0.498
     - 158.3
     - 0.571
   * - nfet
     - 1.08
     - 105.1
     - 0.435
     - 0.495
     - 158.8
     - 0.566
   * - nfet
     - 1.1
     - 105.1
     - 0.434
     - 0.495
     - 159.0
     - 0.565
   * - nfet
     - 1.2
     - 105.4
     - 0.431
     - 0.492
     - 160.0
     - 0.561
   * - nfet
     - 1.3
     - 105.8
     - 0.429
     - 0.489
     - 161.1
     - 0.557
   * - nfet
     - 1.4
     - 106.2
     - 0.428
     - 0.487
     - 162.2
     - 0.554
   * - nfet
     - 1.5
     - 106.6
     - 0.426
     - 0.485
     - 163.3
     - 0.551
   * - nfet
     - 1.65
     - 107.3
     - 0.425
     - 0.483
     - 164.8
     - 0.548
   * - nfet
     - 1.8
     - 108.0
     - 0.424
     - 0.481
     - 166.3
     - 0.546
   * - nfet
     - 1.95
     - 108.6
     - 0.423
     - 0.479
     - 167.6
     - 0.544
   * - nfet
     - 2
     - 108.8
     - 0.422
     - 0.479
     - 167.9
     - 0.543
   * - nfet
     - 2.1
     - 108.9
     - 0.423
     - 0.479
     - 168.1
     - 0.542
   * - nfet
     - 2.2
     - 109.0
     - 0.423
     - 0.479
     - 168.4
     - 0.542
   * - nfet
     - 2.4
     - 109.2
     - 0.423
     - 0.479
     - 168.7
     - 0.541
   * - nfet
     - 2.6
     - 109.3
     - 0.423
     - 0.479
     - 169.1
     - 0.541
   * - nfet
     - 2.8
     - 109.4
     - 0.424
     - 0.479
     - 169.4
     - 0.541
   * - nfet
     - 3
     - 109.5
     - 0.424
     - 0.479
     - 169.7
     - 0.541
   * - nfet
     - 3.3
     - 109.6
     - 0.425
     - 0.479
     - 170.1
     - 0.541
   * - nfet
     - 3.6
     - 109.6
     - 0.425
     - 0.480
     - 170.4
     - 0.541
   * - nfet
     - 3.9
     - 109.6
     - 0.425
     - 0.480
     - 170.7
     - 0.541
   * - nfet
     - 4.2
     - 109.7
     - 0.426
     - 0.479
     - 170.2
     - 0.540
   * - pfet
     - 0.15
     - 24.3
     - -0.387
     - -0.463
     - 31.6
     - -0.614
   * - pfet
     - 0.18
     - 29.0
     - -0.535
     - -0.589
     - 34.1
     - -0.656
   * - pfet
     - 0.36
     - 38.7
     - -0.723
     - -0.747
     - 43.7
     - -0.772
   * - pfet
     - 0.5
     - 42.4
     - -0.757
     - -0.775
     - 47.4
     - -0.794
   * - pfet
     - 0.54
     - 43.0
     - -0.765
     - -0.782
     - 47.9
     - -0.800
   * - pfet
     - 0.55
     - 43.1
     - -0.766
     - -0.783
     - 48.0
     - -0.801
   * - pfet
     - 0.6
     - 43.5
     - -0.772
     - -0.788
     - 48.4
     - -0.807
   * - pfet
     - 0.65
     - 43.8
     - -0.777
     - -0.792
     - 48.8
     - -0.812
   * - pfet
     - 0.7
     - 44.0
     - -0.780
     - -0.796
     - 49.0
     - -0.816
   * - pfet
     - 0.72
     - 44.0
     - -0.781
     - -0.797
     - 49.1
     - -0.818
   * - pfet
     - 1
     - 43.3
     - -0.789
     - -0.808
     - 50.0
     - -0.831
   * - pfet
     - 1.08
     - 44.8
     - -0.796
     - -0.811
     - 50.7
     - -0.835
   * - pfet
     - 1.1
     - 45.0
     - -0.798
     - -0.812
     - 50.9
     - -0.836
   * - pfet
     - 1.2
     - 45.9
     - -0.803
     - -0.815
     - 51.6
     - -0.840
   * - pfet
     - 1.3
     - 46.2
     - -0.808
     - -0.819
     - 52.2
     - -0.843
   * - pfet
     - 1.4
     - 46.4
     - -0.811
     - -0.821
     - 52.8
     - -0.846
   * - pfet
     - 1.5
     - 46.3
     - -0.813
     - -0.824
     - 53.2
     - -0.848
   * - pfet
     - 1.65
     - 46.1
     - -0.815
     - -0.827
     - 53.7
     - -0.851
   * - pfet
     - 1.8
     - 45.8
     - -0.817
     - -0.829
     - 54.2
     - -0.854
   * - pfet
     - 1.95
     - 45.5
     - -0.819
     - -0.831
     - 54.6
     - -0.856
   * - pfet
     - 2
     - 45.4
     - -0.819
     - -0.832
     - 54.7
     - -0.857
   * - pfet
     - 2.1
     - 45.4
     - -0.820
     - -0.832
     - 54.8
     - -0.857
   * - pfet
     - 2.2
     - 45.3
     - -0.820
     - -0.832
     - 54.9
     - -0.857
   * - pfet
     - 2.4
     - 45.3
     - -0.820
     - -0.832
     - 55.2
     - -0.858
   * - pfet
     - 2.6
     - 45.3
     - -0.821
     - -0.832
     - 55.5
     - -0.859
   * - pfet
     - 2.8
     - 45.3
     - -0.821
     - -0.832
     - 55.7
     - -0.860
   * - pfet
     - 3
     - 45.3
     - -0.821
     - -0.832
     - 56.0
     - -0.860
   * - pfet
     - 3.3
     - 45.4
     - -0.822
     - -0.832
     - 56.4
     - -0.861
   * - pfet
     - 3.6
     - 45.5
     - -0.822
     - -0.832
     - 56.7
     - -0.861
   * - pfet
     - 3.9
     - 45.5
     - -0.822
     - -0.831
     - 57.0
     - -0.862
   * - pfet
     - 4.2
     - 45.1
     - -0.821
     - -0.831
     - 56.4
     - -0.861

V_ILMAX and V_IHMIN are the two points of unity gain of an inverter of the paper's kind, whose pfet has 2 times the aspect ratio of its nfet, as in Table 3 of the checker paper. Here it is drawn at L = 0.15 um with a 3.36 um nfet.

.. list-table:: Unity-gain points of the paper's inverter (python3 -m tallycheck sizing, tt_025C_1v80 and ss_100C_1v60)
   :header-rows: 1

   * - Corner
     - V_ILMAX V
     - V_IHMIN V
   * - tt_025C_1v80
     - 0.718
     - 0.960
   * - ss_100C_1v60
     - 0.692
     - 0.879

Relations (3) and (4)
---------------------

C_H and C_L follow Section 2 of the checker paper, with the square-law KP and Vt above at the lengths of the chosen unit (pfet 0.36 um, nfet 1 um) and the unity-gain points of the paper's inverter. The intervals of relation (3) are ratios of a pull-up's aspect to the aspect of one pull-down unit. They are also given as pfet widths at L = 0.36 um against the chosen nfet unit. nm_0 is counted in the D0 row, so that row has the interval of row 1. The design's own pull-up is beside each row, m - 1 whole fingers and one half finger for pm_m.

.. list-table:: C_H, C_L and the bound on k (python3 -m tallycheck sizing, tt_025C_1v80 and ss_100C_1v60)
   :header-rows: 1

   * - Corner
     - C_H
     - C_L
     - bound on k
   * - tt_025C_1v80
     - 5.115
     - 4.346
     - 6.65
   * - ss_100C_1v60
     - 4.484
     - 3.987
     - 9.02

.. list-table:: Relation (3) beside the design (python3 -m tallycheck sizing, tt_025C_1v80 and ss_100C_1v60)
   :header-rows: 1

   * - Row
     - ratio tt
     - ratio ss
     - width tt um
     - width ss um
     - design ratio
     - design width um
   * - pm_0
     - 0.00 to 4.35
     - 0.00 to 3.99
     - 0.00 to 2.19
     - 0.00 to 2.01
     - 1.67
     - 0.84
   * - pm_1
     - 0.00 to 4.35
     - 0.00 to 3.99
     - 0.00 to 2.19
     - 0.00 to 2.01
     - 1.67
     - 0.84
   * - pm_2
     - 5.12 to 8.69
     - 4.48 to 7.97
     - 2.58 to 4.38
     - 2.26 to 4.02
     - 5.00
     - 2.52
   * - pm_3
     - 10.23 to 13.04
     - 8.97 to 11.96
     - 5.16 to 6.57
     - 4.52 to 6.03
     - 8.33
     - 4.20
   * - pm_4
     - 15.35 to 17.38
     - 13.45 to 15.95
     - 7.73 to 8.76
     - 6.78 to 8.04
     - 11.67
     - 5.88
   * - pm_5
     - 20.46 to 21.73
     - 17.94 to 19.94
     - 10.31 to 10.95
     - 9.04 to 10.05
     - 15.00
     - 7.56
   * - pm_6
     - 25.58 to 26.07
     - 22.42 to 23.92
     - 12.89 to 13.14
     - 11.30 to 12.06
     - 18.33
     - 9.24
   * - pm_7
     - 30.69 to 30.42 (empty)
     - 26.91 to 27.91
     - 15.47 to 15.33 (empty)
     - 13.56 to 14.07
     - 21.67
     - 10.92

Relation (4) bounds pm_I for every row, given the design's pm_m. Row 0 counts nm_0, and row 7 has no upper bound, because there is no eighth data bit. pm_I must lie in every row's interval at once.

.. list-table:: Relation (4) for pm_I, as ratios (python3 -m tallycheck sizing, tt_025C_1v80 and ss_100C_1v60)
   :header-rows: 1

   * - Row
     - tt_025C_1v80
     - ss_100C_1v60
   * - pm_0
     - 3.45 to 7.02
     - 2.82 to 6.31
   * - pm_1
     - 3.45 to 7.02
     - 2.82 to 6.31
   * - pm_2
     - 5.23 to 8.04
     - 3.97 to 6.96
   * - pm_3
     - 7.01 to 9.05
     - 5.12 to 7.61
   * - pm_4
     - 8.79 to 10.06
     - 6.27 to 8.27
   * - pm_5
     - 10.58 to 11.07
     - 7.42 to 8.92
   * - pm_6
     - 12.36 to 12.09 (empty)
     - 8.57 to 9.58
   * - pm_7
     - 14.14 to no bound
     - 9.72 to no bound
   * - every row
     - 14.14 to 7.02 (empty)
     - 9.72 to 6.31 (empty)
   * - design pm_I
     - 3.33
     - 3.33

The bound on k
--------------

Section 2 of the checker paper bounds k by V_ILMAX and V_IHMIN. With the paper's inverter the square-law bound is 6.65 at tt_025C_1v80 and 9.02 at ss_100C_1v60, so k = 7 is within it only at ss_100C_1v60. The paper raises the bound by raising the inverter's switching point, which the table below does through the inverter's pfet to nfet ratio. The square-law bound assumes a saturated pull-up and an nfet in its linear region. The simulated bound takes C_H and C_L from the output curves of the chosen units at V_IHMIN and V_ILMAX instead. Where V_IHMIN passes VDD - Vtn the square law does not hold at all.

.. list-table:: Bound on k against the inverter ratio (python3 -m tallycheck sizing, tt_025C_1v80 and ss_100C_1v60)
   :header-rows: 1

   * - Ratio
     - V_ILMAX tt
     - V_IHMIN tt
     - square law tt
     - simulated tt
     - V_ILMAX ss
     - V_IHMIN ss
     - square law ss
     - simulated ss
   * - 0.125
     - 0.578
     - 0.770
     - 5.68
     - 6.60
     - 0.542
     - 0.714
     - 6.25
     - 7.15
   * - 0.25
     - 0.611
     - 0.821
     - 5.73
     - 6.88
     - 0.582
     - 0.768
     - 6.60
     - 7.77
   * - 0.5
     - 0.644
     - 0.863
     - 6.00
     - 7.45
     - 0.619
     - 0.806
     - 7.28
     - 8.74
   * - 1
     - 0.679
     - 0.907
     - 6.31
     - 8.11
     - 0.655
     - 0.841
     - 8.10
     - 9.79
   * - 2
     - 0.718
     - 0.960
     - 6.65
     - 8.73
     - 0.692
     - 0.879
     - 9.02
     - 10.69
   * - 4
     - 0.759
     - 1.017
     - 7.05
     - 9.10
     - 0.731
     - 0.923
     - 10.01
     - 10.97
   * - 8
     - 0.803
     - 1.075
     - 7.64
     - 9.02
     - 0.770
     - 0.968
     - 11.30
     - 10.57
   * - 16
     - 0.848
     - 1.130
     - 8.45
     - 8.43
     - 0.810
     - 1.014
     - 13.03
     - 9.53
   * - 32
     - 0.891
     - 1.179
     - 9.50
     - 7.55
     - 0.850
     - 1.059
     - 15.48
     - 8.21

The simulated bound at the worse locked corner is largest at a ratio of 4, where it is 9.10. Raising the switching point further stops helping, while the square-law bound keeps rising. The window below uses the inverter of that ratio.

The pm_7 window of the paper's circuit
--------------------------------------

The paper's circuit at threshold 7 is pm_7 (L = 0.36 um, gate low) against seven nfet units (1.4/1 um), six or seven of them on, read by the inverter of ratio 4. pm_7 must hold N at V_IHMIN or above with six on and at V_ILMAX or below with seven on. ngspice solves every width from 2 to 16 whole fingers in steps of 0.2, and the edges are interpolated.

.. list-table:: pm_7 window (python3 -m tallycheck sizing, tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95, sf_025C_1v80, fs_025C_1v80 and ss_n40C_1v60)
   :header-rows: 1

   * - Corner
     - V_ILMAX V
     - V_IHMIN V
     - pm_7 um
     - whole fingers
   * - tt_025C_1v80
     - 0.759
     - 1.017
     - 18.954 to 19.697
     - 11.282 to 11.724
   * - ss_100C_1v60
     - 0.731
     - 0.923
     - 15.932 to 16.918
     - 9.484 to 10.070
   * - ff_n40C_1v95
     - 0.765
     - 1.105
     - 22.110 to 22.504
     - 13.160 to 13.395
   * - sf_025C_1v80
     - 0.705
     - 0.958
     - 22.096 to 22.552
     - 13.153 to 13.424
   * - fs_025C_1v80
     - 0.813
     - 1.076
     - 16.493 to 17.155
     - 9.817 to 10.212
   * - ss_n40C_1v60
     - 0.659
     - 0.793
     - none in the sweep
     - none in the sweep

No width serves both tt_025C_1v80 and ss_100C_1v60. The window follows the strength of the pull-up against the pull-down, which process and temperature move by more than the window is wide. The replica design compares N with a node made of the same devices, so that its threshold follows them.

Table 3 of the checker paper
----------------------------

The paper's sizes for its 1 um process are printed for comparison only. The table was converted from the published layout, and its row names are as that text gives them. pm_iest is the transistor test of Fig. 9, which the text sizes equal to pm_1, and the converted text writes pm_1 for pm_I in relation (4) as well. The ratio is a pull-up's W/L over that of the paper's nm_i (2/1), and the design's column gives the same ratio for the chosen unit.

.. list-table:: Table 3 of the checker paper beside the design (python3 -m tallycheck sizing, tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95, sf_025C_1v80, fs_025C_1v80 and ss_n40C_1v60)
   :header-rows: 1

   * - Transistor
     - W/L
     - ratio
     - design ratio
   * - pm_0, pm_1, pm_iest
     - 10/2
     - 2.50
     - 1.67 (pm_0 and pm_1), 3.33 (pm_I)
   * - pm_2
     - 22/2
     - 5.50
     - 5.00
   * - pm_3
     - 16/1
     - 8.00
     - 8.33
   * - pm_4
     - 22/1
     - 11.00
     - 11.67
   * - pm_5
     - 26/1
     - 13.00
     - 15.00
   * - pm_6
     - 32/1
     - 16.00
     - 18.33
   * - pm_7
     - 38/1
     - 19.00
     - 21.67
   * - pm_8
     - 42/1
     - 21.00
     - 
   * - nm_i
     - 2/1
     - 
     - 
   * - pmos of INV_0 to INV_2
     - 4/1
     - 
     - 
   * - nmos of INV_0 to INV_2
     - 2/1
     - 
     - 

The sizes file
--------------

xschem/tc_bthr7_1_sizes.toml, written by the same run, holds the chosen unit and every device of the module with its nets, W and L. The schematic of tc_bthr7_1 is held to it by a test.
