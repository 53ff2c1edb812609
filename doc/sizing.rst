Sizing of the threshold module
==============================

.. Written by python3 -m tallycheck sizing (tallycheck/sizing.py and tallycheck/sizing_report.py).
   Run the study again rather than editing this page.

The threshold module pulls its node N up through the pfet pm_m of the one low select line Dm and down through one nfet unit for each data bit that is high. Section 2 of "New efficient totally self-checking Berger code checkers" sizes the pull-ups by relation (3), so that an inverter reads N. This study recomputes that sizing for SKY130, finds whether one pm_7 serves both locked corners with that inverter, and sizes the replica design that the module uses instead. There a static comparator reads N against a replica node R, made of whole pull-up units against pull-down units.

You can repeat the study with ``make sizing`` or ``python3 -m tallycheck sizing``, which writes this page and the sizes file xschem/tc_bthr7_1_sizes.toml. The run that wrote this page took 128 s on 8 workers. Each part runs in its own ngspice process on one thread, with the kit's combined models, and every table names the corners that it comes from. The result for the chosen unit is below.

.. list-table:: Result (python3 -m tallycheck sizing, tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95, sf_025C_1v80 and fs_025C_1v80)
   :header-rows: 1

   * - Figure
     - Value
   * - chosen unit
     - pfet 0.84/0.18 um (half finger 0.42), nfet 0.7/0.5 um
   * - least margin of N against R
     - 28.8 mV at sf_025C_1v80, against the specification's stretch bound of 50.0 mV (missed)
   * - least margin in sigma
     - 1.44 at sf_025C_1v80, against the target of 4.5 (missed)
   * - largest static current
     - 1778 uA, against the specification's stretch bound of 100 uA (missed)
   * - slowest verdict
     - 4.21 ns from Dm passing 50% to the last pass of Q through 50%, at ss_100C_1v60
   * - one pm_7 for both locked corners with the inverter of ratio 2
     - no

Device parameters
-----------------

KP and Vt come from DC sweeps of nfet_01v8 and pfet_01v8 at W = 1 um and every length that a candidate unit uses. Voltages and currents are taken as magnitudes. The square-law fit draws a line through the square root of the drain current against Vgs, with Vds at VDD and Vgs from 0.6 VDD to 1 VDD. The second method fits the linear region at a Vds of 50 mV, from the tangent at the largest transconductance. KP is in uA/V^2 and Vt in V, the pfet's with its sign. At tt_025C_1v80 the two methods differ by up to 228% in KP and 438 mV in Vt, where velocity saturation and the loss of mobility take the devices away from the square law.

.. list-table:: KP and Vt at tt_025C_1v80 (python3 -m tallycheck sizing, tt_025C_1v80)
   :header-rows: 1

   * - Device
     - L um
     - KP saturation
     - Vt saturation
     - KP linear
     - Vt linear
   * - nfet
     - 0.15
     - 62.7
     - 0.300
     - 205.5
     - 0.737
   * - nfet
     - 0.18
     - 71.4
     - 0.363
     - 207.0
     - 0.715
   * - nfet
     - 0.22
     - 82.9
     - 0.413
     - 208.1
     - 0.701
   * - nfet
     - 0.26
     - 91.7
     - 0.436
     - 210.9
     - 0.688
   * - nfet
     - 0.3
     - 97.3
     - 0.426
     - 214.8
     - 0.670
   * - nfet
     - 0.35
     - 103.8
     - 0.423
     - 218.7
     - 0.658
   * - nfet
     - 0.4
     - 110.2
     - 0.431
     - 221.8
     - 0.651
   * - nfet
     - 0.5
     - 122.1
     - 0.454
     - 226.5
     - 0.646
   * - nfet
     - 1
     - 135.9
     - 0.430
     - 231.0
     - 0.611
   * - pfet
     - 0.15
     - 25.3
     - -0.368
     - 40.7
     - -0.729
   * - pfet
     - 0.18
     - 33.9
     - -0.582
     - 43.8
     - -0.772
   * - pfet
     - 0.22
     - 39.0
     - -0.708
     - 46.9
     - -0.812
   * - pfet
     - 0.26
     - 42.0
     - -0.747
     - 49.3
     - -0.839
   * - pfet
     - 0.3
     - 45.1
     - -0.794
     - 52.3
     - -0.864
   * - pfet
     - 0.35
     - 47.9
     - -0.827
     - 55.1
     - -0.885
   * - pfet
     - 0.4
     - 50.2
     - -0.848
     - 57.3
     - -0.898
   * - pfet
     - 0.5
     - 54.0
     - -0.873
     - 60.6
     - -0.912
   * - pfet
     - 1
     - 58.8
     - -0.913
     - 68.1
     - -0.951

.. list-table:: KP and Vt at ss_100C_1v60 (python3 -m tallycheck sizing, ss_100C_1v60)
   :header-rows: 1

   * - Device
     - L um
     - KP saturation
     - Vt saturation
     - KP linear
     - Vt linear
   * - nfet
     - 0.15
     - 65.2
     - 0.462
     - 139.1
     - 0.710
   * - nfet
     - 0.18
     - 69.8
     - 0.472
     - 139.7
     - 0.683
   * - nfet
     - 0.22
     - 78.1
     - 0.494
     - 143.3
     - 0.673
   * - nfet
     - 0.26
     - 84.1
     - 0.499
     - 146.6
     - 0.658
   * - nfet
     - 0.3
     - 87.3
     - 0.484
     - 148.9
     - 0.642
   * - nfet
     - 0.35
     - 91.0
     - 0.476
     - 151.0
     - 0.631
   * - nfet
     - 0.4
     - 94.5
     - 0.478
     - 152.5
     - 0.626
   * - nfet
     - 0.5
     - 100.2
     - 0.486
     - 154.4
     - 0.619
   * - nfet
     - 1
     - 105.1
     - 0.437
     - 158.3
     - 0.571
   * - pfet
     - 0.15
     - 24.3
     - -0.387
     - 31.6
     - -0.614
   * - pfet
     - 0.18
     - 29.0
     - -0.535
     - 34.1
     - -0.656
   * - pfet
     - 0.22
     - 32.2
     - -0.617
     - 36.7
     - -0.700
   * - pfet
     - 0.26
     - 34.5
     - -0.660
     - 39.0
     - -0.731
   * - pfet
     - 0.3
     - 36.5
     - -0.694
     - 41.2
     - -0.752
   * - pfet
     - 0.35
     - 38.4
     - -0.719
     - 43.3
     - -0.770
   * - pfet
     - 0.4
     - 39.9
     - -0.735
     - 45.0
     - -0.781
   * - pfet
     - 0.5
     - 42.4
     - -0.757
     - 47.4
     - -0.794
   * - pfet
     - 1
     - 43.3
     - -0.789
     - 50.0
     - -0.831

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

C_H and C_L follow Section 2 of the checker paper, with the square-law KP and Vt above at the lengths of the chosen unit (pfet 0.18 um, nfet 0.5 um) and the unity-gain points of the paper's inverter. The intervals of relation (3) are ratios of a pull-up's aspect to the aspect of one pull-down unit. They are also given as pfet widths at L = 0.18 um against the chosen nfet unit. nm_0 is counted in the D0 row, so that row has the interval of row 1. The design's own pull-up is beside each row, m - 1 whole fingers and one half finger for pm_m.

.. list-table:: C_H, C_L and the bound on k (python3 -m tallycheck sizing, tt_025C_1v80 and ss_100C_1v60)
   :header-rows: 1

   * - Corner
     - C_H
     - C_L
     - bound on k
   * - tt_025C_1v80
     - 4.039
     - 3.443
     - 6.78
   * - ss_100C_1v60
     - 3.609
     - 3.236
     - 9.66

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
     - 0.00 to 3.44
     - 0.00 to 3.24
     - 0.00 to 0.87
     - 0.00 to 0.82
     - 1.67
     - 0.42
   * - pm_1
     - 0.00 to 3.44
     - 0.00 to 3.24
     - 0.00 to 0.87
     - 0.00 to 0.82
     - 1.67
     - 0.42
   * - pm_2
     - 4.04 to 6.89
     - 3.61 to 6.47
     - 1.02 to 1.74
     - 0.91 to 1.63
     - 5.00
     - 1.26
   * - pm_3
     - 8.08 to 10.33
     - 7.22 to 9.71
     - 2.04 to 2.60
     - 1.82 to 2.45
     - 8.33
     - 2.10
   * - pm_4
     - 12.12 to 13.77
     - 10.83 to 12.94
     - 3.05 to 3.47
     - 2.73 to 3.26
     - 11.67
     - 2.94
   * - pm_5
     - 16.15 to 17.21
     - 14.44 to 16.18
     - 4.07 to 4.34
     - 3.64 to 4.08
     - 15.00
     - 3.78
   * - pm_6
     - 20.19 to 20.66
     - 18.05 to 19.41
     - 5.09 to 5.21
     - 4.55 to 4.89
     - 18.33
     - 4.62
   * - pm_7
     - 24.23 to 24.10 (empty)
     - 21.65 to 22.65
     - 6.11 to 6.07 (empty)
     - 5.46 to 5.71
     - 21.67
     - 5.46

Relation (4) bounds pm_I for every row, given the design's pm_m. Row 0 counts nm_0, and row 7 has no upper bound, because there is no eighth data bit. pm_I must lie in every row's interval at once.

.. list-table:: Relation (4) for pm_I, as ratios (python3 -m tallycheck sizing, tt_025C_1v80 and ss_100C_1v60)
   :header-rows: 1

   * - Row
     - tt_025C_1v80
     - ss_100C_1v60
   * - pm_0
     - 2.37 to 5.22
     - 1.94 to 4.80
   * - pm_1
     - 2.37 to 5.22
     - 1.94 to 4.80
   * - pm_2
     - 3.08 to 5.33
     - 2.22 to 4.71
   * - pm_3
     - 3.78 to 5.44
     - 2.49 to 4.61
   * - pm_4
     - 4.49 to 5.55
     - 2.77 to 4.51
   * - pm_5
     - 5.19 to 5.66
     - 3.05 to 4.41
   * - pm_6
     - 5.90 to 5.77 (empty)
     - 3.32 to 4.32
   * - pm_7
     - 6.60 to no bound
     - 3.60 to no bound
   * - every row
     - 6.60 to 5.22 (empty)
     - 3.60 to 4.32
   * - design pm_I
     - 3.33
     - 3.33

The bound on k
--------------

Section 2 of the checker paper bounds k by V_ILMAX and V_IHMIN. With the paper's inverter the square-law bound is 6.78 at tt_025C_1v80 and 9.66 at ss_100C_1v60, so k = 7 is within it only at ss_100C_1v60. The paper raises the bound by raising the inverter's switching point, which the table below does through the inverter's pfet to nfet ratio. The square-law bound assumes a saturated pull-up and an nfet in its linear region. The simulated bound takes C_H and C_L from the output curves of the chosen units at V_IHMIN and V_ILMAX instead. Where V_IHMIN passes VDD - Vtn the square law does not hold at all.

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
     - 5.75
     - 6.22
     - 0.542
     - 0.714
     - 6.46
     - 6.56
   * - 0.25
     - 0.611
     - 0.821
     - 5.80
     - 6.37
     - 0.582
     - 0.768
     - 6.88
     - 6.86
   * - 0.5
     - 0.644
     - 0.863
     - 6.08
     - 6.72
     - 0.619
     - 0.806
     - 7.64
     - 7.38
   * - 1
     - 0.679
     - 0.907
     - 6.42
     - 7.00
     - 0.655
     - 0.841
     - 8.57
     - 7.82
   * - 2
     - 0.718
     - 0.960
     - 6.78
     - 7.04
     - 0.692
     - 0.879
     - 9.66
     - 7.99
   * - 4
     - 0.759
     - 1.017
     - 7.22
     - 6.76
     - 0.731
     - 0.923
     - 10.90
     - 7.69
   * - 8
     - 0.803
     - 1.075
     - 7.86
     - 6.26
     - 0.770
     - 0.968
     - 12.58
     - 7.14
   * - 16
     - 0.848
     - 1.130
     - 8.76
     - 5.67
     - 0.810
     - 1.014
     - 14.98
     - 6.44
   * - 32
     - 0.891
     - 1.179
     - 9.94
     - 5.12
     - 0.850
     - 1.059
     - 18.66
     - 5.73

The simulated bound at the worse locked corner is largest at a ratio of 2, where it is 7.04. Raising the switching point further stops helping, while the square-law bound keeps rising. The window below uses the inverter of that ratio.

The pm_7 window of the paper's circuit
--------------------------------------

The paper's circuit at threshold 7 is pm_7 (L = 0.18 um, gate low) against seven nfet units (0.7/0.5 um), six or seven of them on, read by the inverter of ratio 2. pm_7 must hold N at V_IHMIN or above with six on and at V_ILMAX or below with seven on. ngspice solves every width from 2 to 16 whole fingers in steps of 0.2, and the edges are interpolated.

.. list-table:: pm_7 window (python3 -m tallycheck sizing, tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95, sf_025C_1v80 and fs_025C_1v80)
   :header-rows: 1

   * - Corner
     - V_ILMAX V
     - V_IHMIN V
     - pm_7 um
     - whole fingers
   * - tt_025C_1v80
     - 0.718
     - 0.960
     - 7.456 to 7.536
     - 8.876 to 8.971
   * - ss_100C_1v60
     - 0.692
     - 0.879
     - 6.063 to 6.249
     - 7.218 to 7.440
   * - ff_n40C_1v95
     - 0.723
     - 1.032
     - 8.736 to 8.613 (empty)
     - 10.399 to 10.254 (empty)
   * - sf_025C_1v80
     - 0.666
     - 0.903
     - 8.802 to 8.744 (empty)
     - 10.478 to 10.410 (empty)
   * - fs_025C_1v80
     - 0.769
     - 1.016
     - 6.435 to 6.489
     - 7.660 to 7.725

No width serves both tt_025C_1v80 and ss_100C_1v60. The window follows the strength of the pull-up against the pull-down, which process and temperature move by more than the window is wide. The replica design compares N with a node made of the same devices, so that its threshold follows them.

The replica design
------------------

pm_m is m - 0.5 pfet units, drawn as m - 1 whole fingers and one half finger of half the width. pm_0 is a half finger and pm_I one whole finger, and nm_0 to nm_7 are nfet units. R is 4 whole fingers against 4 nfet units, all on, so R sits where N sits at a pull-down to pull-up ratio of one. N is above R while W is below the threshold m + 1 - I, and below R once W reaches it. A pfet pair with a mirror load compares N with R, and an inverter drives Q, which is high while N is below R. The pair's tail is mirrored from a bias branch of a diode pfet and an nfet whose gate is tied to VPWR.

Every candidate unit is screened at every corner from the output curves of its whole finger, half finger and nfet unit. They give N and R in all 128 legal states, with every off device taken as open. A candidate must fit 56 sites, counted from its fingers at the row's contact and break pitches of layout/tc.tcl, with the comparator and both inverters beside them. It must also keep R inside the comparator's input range, which ends where the comparator's tail current has fallen to 50% of its largest as the common mode rises. Of those, the unit with the largest least margin over the five corners is chosen.

.. list-table:: Comparator input range and R of the chosen unit (python3 -m tallycheck sizing, tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95, sf_025C_1v80 and fs_025C_1v80)
   :header-rows: 1

   * - Corner
     - range ends V
     - R V
   * - tt_025C_1v80
     - 0.619
     - 0.473
   * - ss_100C_1v60
     - 0.594
     - 0.582
   * - ff_n40C_1v95
     - 0.635
     - 0.415
   * - sf_025C_1v80
     - 0.562
     - 0.358
   * - fs_025C_1v80
     - 0.679
     - 0.637

.. list-table:: Best of 648 candidates, and the best that qualify (python3 -m tallycheck sizing, tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95, sf_025C_1v80 and fs_025C_1v80)
   :header-rows: 1

   * - Unit
     - Sites
     - R V
     - least margin mV
     - Note
   * - pfet 0.84/0.18 um (half finger 0.42), nfet 0.5/0.5 um
     - 50
     - 0.56 to 1.12
     - 53.1
     - R out of range
   * - pfet 1.12/0.3 um (half finger 0.56), nfet 0.42/0.5 um
     - 59
     - 0.51 to 1.13
     - 51.4
     - too wide
   * - pfet 0.84/0.18 um (half finger 0.42), nfet 0.42/0.4 um
     - 50
     - 0.55 to 1.12
     - 51.0
     - R out of range
   * - pfet 0.98/0.26 um (half finger 0.49), nfet 0.42/0.5 um
     - 56
     - 0.52 to 1.13
     - 49.6
     - R out of range
   * - pfet 0.98/0.18 um (half finger 0.49), nfet 0.6/0.5 um
     - 50
     - 0.54 to 1.08
     - 49.3
     - R out of range
   * - pfet 0.84/0.15 um (half finger 0.42), nfet 0.5/0.4 um
     - 48
     - 0.58 to 1.10
     - 49.3
     - R out of range
   * - pfet 0.84/0.18 um (half finger 0.42), nfet 0.7/0.5 um
     - 50
     - 0.36 to 0.64
     - 28.8
     - chosen
   * - pfet 0.84/0.18 um (half finger 0.42), nfet 0.6/0.4 um
     - 50
     - 0.35 to 0.64
     - 28.1
     - 
   * - pfet 0.98/0.18 um (half finger 0.49), nfet 0.7/0.4 um
     - 50
     - 0.35 to 0.62
     - 27.6
     - 
   * - pfet 0.84/0.26 um (half finger 0.42), nfet 0.5/0.5 um
     - 56
     - 0.33 to 0.60
     - 27.5
     - 
   * - pfet 0.98/0.18 um (half finger 0.49), nfet 0.84/0.5 um
     - 50
     - 0.35 to 0.59
     - 27.1
     - 
   * - pfet 0.84/0.26 um (half finger 0.42), nfet 0.42/0.4 um
     - 56
     - 0.33 to 0.61
     - 27.0
     - 

The chosen module has 44 pfet and 17 nfet fingers, which take 23.78 um and 18.30 um of row, 50 sites of 0.48 um. The layout of the module decides its real width.

Margins
~~~~~~~

ngspice solves the whole module (network, INV_0 and comparator) at every legal input and corner. The least margin of a threshold setting is the least distance of N from R, on the side that the threshold asks for, over W from 0 to 7. The screen's least margin stands beside the module's, and every decision of Q is checked. The specification's stretch bound on the margin is 50.0 mV.

.. list-table:: Least margin of N against R in mV (python3 -m tallycheck sizing, tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95, sf_025C_1v80 and fs_025C_1v80)
   :header-rows: 1

   * - m
     - I
     - threshold
     - tt
     - ss
     - ff
     - sf
     - fs
   * - 0
     - 1
     - 0
     - 260.1 (W = 0)
     - 347.6 (W = 0)
     - 228.2 (W = 0)
     - 203.1 (W = 0)
     - 354.4 (W = 0)
   * - 0
     - 0
     - 1
     - 138.9 (W = 1)
     - 195.7 (W = 1)
     - 118.9 (W = 1)
     - 106.0 (W = 1)
     - 198.4 (W = 1)
   * - 1
     - 1
     - 1
     - 260.1 (W = 1)
     - 347.6 (W = 1)
     - 228.2 (W = 1)
     - 203.1 (W = 1)
     - 354.4 (W = 1)
   * - 1
     - 0
     - 2
     - 138.9 (W = 2)
     - 195.7 (W = 2)
     - 118.9 (W = 2)
     - 106.0 (W = 2)
     - 198.4 (W = 2)
   * - 2
     - 1
     - 2
     - 138.9 (W = 2)
     - 195.7 (W = 2)
     - 118.9 (W = 2)
     - 106.0 (W = 2)
     - 198.4 (W = 2)
   * - 2
     - 0
     - 3
     - 94.9 (W = 3)
     - 137.1 (W = 3)
     - 80.5 (W = 3)
     - 71.8 (W = 3)
     - 138.9 (W = 3)
   * - 3
     - 1
     - 3
     - 94.9 (W = 3)
     - 137.1 (W = 3)
     - 80.5 (W = 3)
     - 71.8 (W = 3)
     - 138.9 (W = 3)
   * - 3
     - 0
     - 4
     - 72.2 (W = 4)
     - 105.7 (W = 4)
     - 60.9 (W = 4)
     - 54.3 (W = 4)
     - 107.1 (W = 4)
   * - 4
     - 1
     - 4
     - 72.2 (W = 4)
     - 105.7 (W = 4)
     - 60.9 (W = 4)
     - 54.3 (W = 4)
     - 107.1 (W = 4)
   * - 4
     - 0
     - 5
     - 58.2 (W = 5)
     - 86.0 (W = 5)
     - 48.9 (W = 5)
     - 43.7 (W = 5)
     - 87.2 (W = 5)
   * - 5
     - 1
     - 5
     - 58.2 (W = 5)
     - 86.0 (W = 5)
     - 48.9 (W = 5)
     - 43.7 (W = 5)
     - 87.2 (W = 5)
   * - 5
     - 0
     - 6
     - 48.8 (W = 6)
     - 72.6 (W = 6)
     - 40.9 (W = 6)
     - 36.5 (W = 6)
     - 73.6 (W = 6)
   * - 6
     - 1
     - 6
     - 48.8 (W = 6)
     - 72.6 (W = 6)
     - 40.9 (W = 6)
     - 36.5 (W = 6)
     - 73.6 (W = 6)
   * - 6
     - 0
     - 7
     - 42.0 (W = 7)
     - 62.8 (W = 7)
     - 35.2 (W = 7)
     - 31.4 (W = 7)
     - 63.7 (W = 7)
   * - 7
     - 1
     - 7
     - 42.0 (W = 7)
     - 62.8 (W = 7)
     - 35.2 (W = 7)
     - 31.4 (W = 7)
     - 63.7 (W = 7)
   * - 7
     - 0
     - 8
     - 46.1 (W = 7)
     - 69.7 (W = 7)
     - 35.3 (W = 7)
     - 28.8 (W = 7)
     - 85.8 (W = 7)
   * - least
     - 
     - 
     - 42.0
     - 62.8
     - 35.2
     - 28.8
     - 63.7
   * - stretch bound
     - 
     - 
     - missed
     - met
     - missed
     - missed
     - met
   * - screen
     - 
     - 
     - 42.0
     - 62.8
     - 35.2
     - 28.8
     - 63.7
   * - wrong Q
     - 
     - 
     - 0
     - 0
     - 0
     - 0
     - 0

Mismatch
~~~~~~~~

40 copies of the network, each device with its own mismatch from the kit's _mm corners, are solved at the states beside every threshold, where each setting's least margin lies. 40 copies of the comparator give its offset, the N - R at which Q falls, with R at the corner's replica level. The seeds are fixed for each corner. For each state, the margin in sigma is the module's margin less the mean offset, over the sigma of N - R plus the sigma of the offset. It must reach 4.5, which puts both at 4.5 sigma at once. Wrong decisions pair each network copy with the comparator copy of the same number.

.. list-table:: Least margin in sigma (python3 -m tallycheck sizing, tt_025C_1v80, ss_100C_1v60, sf_025C_1v80 and fs_025C_1v80)
   :header-rows: 1

   * - Corner
     - state
     - margin mV
     - sigma N - R mV
     - offset mean mV
     - offset sigma mV
     - in sigma, target 4.5
     - wrong decisions
   * - tt_025C_1v80
     - m = 6, I = 0, W = 7
     - 42.0
     - 9.5
     - -1.08
     - 8.0
     - 2.33 (missed)
     - 0 of 1200
   * - ss_100C_1v60
     - m = 7, I = 1, W = 7
     - 62.8
     - 19.6
     - 1.04
     - 7.9
     - 2.24 (missed)
     - 0 of 1200
   * - sf_025C_1v80
     - m = 7, I = 0, W = 7
     - 28.8
     - 8.1
     - -4.14
     - 9.1
     - 1.44 (missed)
     - 2 of 1200
   * - fs_025C_1v80
     - m = 6, I = 0, W = 7
     - 63.7
     - 16.6
     - 0.14
     - 8.5
     - 2.54 (missed)
     - 0 of 1200

At the least state of each corner the comparator's offset takes 29% to 53% of the sum of the two sigmas.

Select lines stuck high
~~~~~~~~~~~~~~~~~~~~~~~

A select line stuck high (Appendix A.1, item 2, of the checker paper) or a stuck-on pull-up of a line leaves every D high while CP is high. With the I pin low and W = 1, pm_I (one whole finger) meets one pull-down unit, which is R's own ratio, so N sits on R but for leakage and the comparator's offset decides. With the I pin high and W = 0 no device drives N, and the leakage of the off devices sets it at the operating point, which a floating N reaches only over a time that this study does not run. The table gives how each falls on the nominal module and over the mismatch samples, where Q high reads as W at or above the threshold. With pm_I at one whole unit, I = 0, W = 1 is undecided and I = 1, W = 0 falls to Q low at every corner and in every sample. The release 2 fault campaign is to list the words that escape.

.. list-table:: Every D high (python3 -m tallycheck sizing, tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95, sf_025C_1v80 and fs_025C_1v80)
   :header-rows: 1

   * - State
     - Corner
     - N - R mV
     - Q
     - samples with Q high
   * - I = 0, W = 1
     - tt_025C_1v80
     - 0.00
     - low
     - 50%
   * - I = 0, W = 1
     - ss_100C_1v60
     - 0.02
     - high
     - 42%
   * - I = 0, W = 1
     - ff_n40C_1v95
     - 0.00
     - low
     - not run
   * - I = 0, W = 1
     - sf_025C_1v80
     - 0.00
     - low
     - 35%
   * - I = 0, W = 1
     - fs_025C_1v80
     - 0.01
     - low
     - 50%
   * - I = 1, W = 0
     - tt_025C_1v80
     - 1151.26
     - low
     - 0%
   * - I = 1, W = 0
     - ss_100C_1v60
     - 1015.37
     - low
     - 0%
   * - I = 1, W = 0
     - ff_n40C_1v95
     - 1125.97
     - low
     - not run
   * - I = 1, W = 0
     - sf_025C_1v80
     - 1032.22
     - low
     - 0%
   * - I = 1, W = 0
     - fs_025C_1v80
     - 1160.05
     - low
     - 0%

Static current and verdict delay
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The module draws static current whenever a pull-up and a pull-down conduct, and in the replica and the comparator. The largest over the legal inputs stands beside the specification's stretch bound.

.. list-table:: Largest static current (python3 -m tallycheck sizing, tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95, sf_025C_1v80 and fs_025C_1v80)
   :header-rows: 1

   * - Corner
     - uA
     - state
     - stretch bound uA
   * - tt_025C_1v80
     - 1228
     - m = 7, I = 0, W = 7
     - 100 (missed)
   * - ss_100C_1v60
     - 792
     - m = 7, I = 0, W = 7
     - 100 (missed)
   * - ff_n40C_1v95
     - 1778
     - m = 7, I = 0, W = 7
     - 100 (missed)
   * - sf_025C_1v80
     - 1059
     - m = 7, I = 0, W = 7
     - 100 (missed)
   * - fs_025C_1v80
     - 1360
     - m = 7, I = 0, W = 7
     - 100 (missed)

The verdict delay run takes every state beside a threshold in turn. Each evaluation starts from the precharge state, every D high for 4 ns with X and I already set, then pulls Dm low in 100 ps and lasts 20 ns at tt and 40 ns at ss. Q drives 5 fF. The delay runs from Dm passing 50% to the last pass of Q through 50%. The length of the bias nfet sets the comparator's current, and the design's (1 um) is in the first row, with a stronger and a weaker bias below it. The comparator's current is that of its bias branch and tail.

.. list-table:: Verdict delay against the comparator's bias (python3 -m tallycheck sizing, tt_025C_1v80 and ss_100C_1v60)
   :header-rows: 1

   * - bias nfet L um
     - comparator uA tt
     - slowest ns tt
     - state tt
     - comparator uA ss
     - slowest ns ss
     - state ss
   * - 1
     - 23.7
     - 2.37
     - m = 7, I = 0, W = 7
     - 13.6
     - 4.21
     - m = 7, I = 0, W = 7
   * - 0.5
     - 31.0
     - 2.22
     - m = 7, I = 0, W = 7
     - 18.4
     - 3.98
     - m = 7, I = 0, W = 7
   * - 2
     - 16.1
     - 2.60
     - m = 7, I = 0, W = 7
     - 8.7
     - 4.59
     - m = 7, I = 0, W = 7

Table 3 of the checker paper
----------------------------

The paper's sizes for its 1 um process are printed for comparison only. The table was converted from the published layout, and its row names are as that text gives them. pm_iest is the transistor test of Fig. 9, which the text sizes equal to pm_1, and the converted text writes pm_1 for pm_I in relation (4) as well. The ratio is a pull-up's W/L over that of the paper's nm_i (2/1), and the design's column gives the same ratio for the chosen unit.

.. list-table:: Table 3 of the checker paper beside the design (python3 -m tallycheck sizing, tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95, sf_025C_1v80 and fs_025C_1v80)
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
