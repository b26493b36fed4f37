========================================
Sizing the amplifier for the least noise
========================================

``pownoise size`` sizes the TIA's amplifier for the least input-referred current spot noise at a chosen frequency, within every figure that design.py predicts at every locked corner. pownoise/optimize.py holds the search, the noise model of "Noise model of the TIA's amplifier" gives its objective, and "OTA from a design point" gives its constraints. Sections 1 to 4 describe the command and its search, section 5 the two cases it is run on, and sections 6 to 8 the check of the search against a dense grid, the least current and the run time.


1 Command
---------

The command takes the passives and the frequency of the request, and a supply budget at the worst locked corner::

    pownoise size --cdut 10p --cfb 1.5p --rf 100k --freq 50k --idd 0.3m \
        [--min-bw 200k] [--min-pm 50] [--min-loop-gain 40] [--rdut 1k] [--out design/tia.json]

Values take the prefixes f, p, n, u, m, k, M and G. A value that is not positive and finite, an unknown corner given to ``--corner``, or a folder without the tables gives a one-line error, and the design file is left as it was. ``--out`` defaults to design/tia.json, the file the layout reads, so the two cases of section 5 write into build/size/.

The command prints the rounded design's sizes, the part of each device in the noise at the frequency, thermal and flicker apart, the worst figure of each constraint over the corners with its bound and margin, the number of evaluations and the time, and the least supply current whose optimum lies within 0.5 dB of the best. It writes the design file of design.py with the command line, the request, the margins it was searched with, the noise parts, the least current, each constraint's worst figure and margin and the predicted figures at every corner.


2 Constraints
-------------

Every constraint holds at each of the seven locked corners. The following table gives them, with the margin by which the search keeps off each bound, so that the rounding of section 3 cannot take the written design past it. The written design is then checked against the bounds themselves.

.. list-table::
   :header-rows: 1
   :widths: 22 40 18

   * - Constraint
     - Bound
     - Margin of the search
   * - supply current
     - at most ``--idd``
     - 5% of it
   * - transimpedance at 1 kHz
     - within 25% of ``--rf``
     - 5% of the window
   * - bandwidth
     - at least ``--min-bw``
     - 10% above it
   * - phase margin
     - at least ``--min-pm``
     - 5 degrees above it
   * - DC loop gain
     - at least ``--min-loop-gain``
     - 0.5 dB above it
   * - systematic offset at the output
     - 2 mV or less
     - 5% of it
   * - tail headroom
     - V_SD at least 0.1 V above vdss
     - 10 mV
   * - cascodes and mirror
     - MC1, MC2, ML1 and ML2 at or above their vdss
     - 10 mV
   * - output swing
     - the loop gain at 10 Hz at ``vref`` plus and minus 0.5 V at least half its value at ``vref``
     - 2% of it

The DC loop gain is read at 1 mHz, below the pole that M1's C_GD puts into the loop at large R_F, and the swing's loop gains at 10 Hz, as the swing bench reads them. A design point that the tables do not reach, at any device and corner, counts as breaking every constraint that it leaves unread, so it is infeasible and never an error. So is a point whose sizes break a rule of design.py: MREF and MBN in one finger of at most 10 um, which ends the search at about 250 uA a side, and a mirror finger of at least 0.3 um.


3 Search
--------

The search runs over the pair's W (2 to 20,000 um), L (0.40 to 8 um) and drain current (1 to 1000 uA), logarithmic, and the mirror's L (0.45 to 8 um, logarithmic) and gm/ID (3 to 25 1/V). The other devices follow the rules of design.py, with unrounded widths, and the objective is the model's amplifier noise at tt, in dB.

1. 256 points of a scrambled Sobol sequence with a fixed seed are read at every corner.
2. SLSQP starts from each of the three quietest samples that meet every constraint and lie at least 0.15 apart in the unit box, for at most 20 steps. Each point is read together with one step of 0.003 along each axis, inward at the box's upper edge, in one call, and every margin at every corner is an inequality.
3. The quietest point that any search read and that meets every constraint is kept. A search end that misses a tightened bound by a hair is dropped, but the points it passed on its way are not.
4. The kept point is rounded to four significant digits and derived by design.py's rules, and the rounded design is predicted in full at every corner and checked against the command's own bounds. A design that breaks one is not written.
5. SLSQP then looks from the optimum for the least supply current at the worst corner whose amplifier noise lies within 0.5 dB of it, every other constraint met, and the least among every point read is printed.

The search reads at most 20,000 design-corners, a design at one corner being one, and says so where it stops at that limit. Where no sample meets every constraint, the command names a bound that every sample breaks, the loop gain first, and the nearest sample's figure, and writes nothing. With ``--rdut 1k`` no design reaches 40 dB of loop gain, since the unbuffered OTA reaches at most about g_m R_DUT. Below about 7 uA a side the first cut's 2 um MREF puts ``x2`` below the tables, so no design is feasible there.


4 Pareto
--------

``pownoise size --pareto`` sizes the request at supply budgets of 0.05, 0.075, 0.1, 0.15, 0.2, 0.3, 0.5, 0.75, 1.0 and 1.5 mA and prints and plots the optimum amplifier noise and the part of each device against the budget. Every point is derived by design.py before it is kept. The following table gives the optima of the block's case that ``make pareto`` printed on the sources of this document.

.. list-table::
   :header-rows: 1
   :widths: 14 18 40

   * - Budget (mA)
     - Amplifier (pA/rtHz)
     - Point
   * - 0.05
     - 0.10773
     - W = 2507 um, L = 0.9 um, 14.82 uA, mirror 8 um at 10.1 1/V
   * - 0.075
     - 0.08529
     - W = 3249 um, L = 0.771 um, 22.16 uA, mirror 8 um at 6.34 1/V
   * - 0.1
     - 0.07391
     - W = 3884 um, L = 0.717 um, 29.45 uA, mirror 8 um at 4.94 1/V
   * - 0.15
     - 0.06128
     - W = 4266 um, L = 0.642 um, 43.87 uA, mirror 8 um at 3.62 1/V
   * - 0.2
     - 0.05437
     - W = 4870 um, L = 0.608 um, 58.31 uA, mirror 8 um at 3.29 1/V
   * - 0.3
     - 0.04678
     - W = 5669 um, L = 0.601 um, 87.46 uA, mirror 8 um at 3.29 1/V
   * - 0.5
     - 0.03962
     - W = 7118 um, L = 0.601 um, 145.8 uA, mirror 8 um at 3.29 1/V
   * - 0.75
     - 0.03540
     - W = 6873 um, L = 0.607 um, 218.7 uA, mirror 8 um at 3.29 1/V
   * - 1.0
     - 0.03522
     - W = 6925 um, L = 0.607 um, 223.3 uA, mirror 8 um at 3.29 1/V
   * - 1.5
     - 0.03522
     - the same

The amplifier's noise falls by 9.7 dB from 0.05 to 0.75 mA, by 3.5 dB for a doubling of the budget at its low end and by 1.0 dB from 0.5 to 0.75 mA. Above about 0.75 mA the pair's current stops near 223 uA a side and the optimum no longer moves with the budget. The pair is the larger part at every budget, and the mirror moves into strong inversion as the budget allows it.

.. image:: figures/size_pareto.png

5 The two cases
---------------

``make size-cases`` runs the block's case and a case where the amplifier dominates the noise::

    pownoise size --cdut 10p --cfb 1.5p --rf 100k --freq 50k --idd 0.3m --out build/size/tia.json
    pownoise size --cdut 10p --cfb 0.5p --rf 10M --freq 50k --idd 0.3m --min-bw 10k \
        --out build/size/tia_10meg.json

The following table gives the points and figures that the two commands printed on the sources of this document, the block's case as ``make bench-size`` ran it. Noise is the model's at tt and 50 kHz.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22

   * - Figure
     - R_F = 100 kOhm, C_F = 1.5 pF
     - R_F = 10 MOhm, C_F = 0.5 pF
   * - pair W / L
     - 5668.64 / 0.6011 um, 568 fingers
     - 1916.16 / 0.6041 um, 192 fingers
   * - pair current, each device
     - 87.46 uA
     - 87.47 uA
   * - mirror W / L at its gm/ID
     - 35.48 / 8 um at 3.29 1/V
     - 35.48 / 8 um at 3.29 1/V
   * - amplifier noise
     - 0.04678 pA/rtHz
     - 0.01880 pA/rtHz
   * - M1 and M2, ML1 and ML2
     - 0.0306 and 0.0296, 0.0136 each pA/rtHz
     - 0.0126 and 0.0117, 0.0055 each pA/rtHz
   * - R_F's noise, total
     - 0.40714, 0.40982 pA/rtHz
     - 0.04071, 0.04485 pA/rtHz
   * - supply, worst corner
     - 0.2850 mA at ff_low_cold
     - 0.2849 mA at ff_low_cold
   * - transimpedance
     - 89.87 to 111.7 kOhm
     - 8878 to 11040 kOhm
   * - bandwidth, least
     - 533.3 kHz at ff_high_cold
     - 15.72 kHz at ff_high_cold
   * - phase margin, least
     - 106.2 degrees at ss_high_hot
     - 116.0 degrees at ss_high_hot
   * - DC loop gain, least
     - 47.62 dB at ss_high_hot
     - 47.79 dB at ss_high_hot
   * - systematic offset, largest
     - 1.900 mV at ff_high_cold
     - 1.900 mV at ff_high_cold
   * - tail headroom, least
     - 0.4415 V at ss_low_hot
     - 0.4036 V at ss_low_hot
   * - mirror above vdss, least
     - 0.00998 V at ff_high_cold
     - 0.01003 V at ff_high_cold
   * - swing levels, worst
     - 2.262 V and 0.680 V
     - 2.282 V and 0.670 V
   * - design-corners read, time
     - 5705, 98.4 s
     - 5789, 94.4 s

In both cases the supply budget, less its margin, and the systematic offset, less its margin, bound the point. The pair runs at the budget's current and is made as short as the offset allows, about 0.6 um, with its gm/ID near 26 1/V at tt, beyond the tables' noise points, where gamma is held at the last one. The mirror goes to the box's longest length of 8 um and as far into strong inversion as its 10 mV above vdss allows, since its part of the noise falls with its gm/ID and its area. The model puts the first cut's amplifier noise at 0.0960 pA/rtHz and its total at 0.4183 pA/rtHz at 50 kHz and 0.14 mA, so the block case's optimum is 6.2 dB quieter in the amplifier's own noise at twice the current, and 0.18 dB quieter in total, as R_F dominates.


6 Against a dense grid
----------------------

``pownoise check-optimizer --design FILE`` holds the optimiser's point of a design file against a regular grid of the model over the whole box: 25 pair widths, 17 pair lengths, 31 pair currents and the current at which the optimum's other variables use up the supply budget, 9 mirror lengths and 12 mirror gm/ID, 1,468,800 points. It first checks that the file's own point meets the command's bounds at the corners it was sized at, and fails where it does not. The model's noise is then read at every grid point, and every point quieter than the optimiser's by more than 0.1 dB is judged against the same constraints at every corner, except those whose current breaks the supply budget by more than 5% at the optimum's other variables, since the supply current follows the pair's current alone. The check fails when any judged point meets every constraint. ``make check-optimizer`` runs it on both cases, and CI runs it.

The following table gives the two checks of ``make check-optimizer`` on the sources of this document.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22

   * - Figure
     - R_F = 100 kOhm
     - R_F = 10 MOhm
   * - optimiser's amplifier noise
     - -266.599 dB
     - -274.515 dB
   * - grid points quieter by more than 0.1 dB
     - 2001
     - 1048
   * - of them within the supply budget, judged
     - 8
     - 16
   * - judged points that meet every constraint
     - 0
     - 0
   * - result
     - PASS
     - PASS

A planted poor point, W = 100 um, L = 2 um, 20 uA a side with the mirror at 2 um and 10 1/V, is beaten by feasible points of a small grid (tests/test_optimize.py), so the check can fail.


7 Least current
---------------

The noise is flat in the current near the optimum. The command steps the pair's current down from the optimum's in 20 steps over 0.6 decades, with the pair's width held and with it scaled along, in one call, and takes the least worst-corner supply current among these and every point the searches read whose amplifier noise lies within 0.5 dB of the optimum and that meets every other constraint. In the block case that is 0.2482 mA at 76.18 uA a side, 0.87 of the optimum's 0.2850 mA, and in the 10 MOhm case 0.2482 mA at 76.19 uA. The plan's four to nine times holds for the total noise with R_F, which the amplifier barely moves at R_F = 100 kOhm, and not for the amplifier's own noise.


8 Run time
----------

``make bench-size`` times one size call of the block's case. On the sources of this document it printed 5705 design-corners read and 102.4 s of wall time, on one core of a machine of 8 cores with a load average of about 1. The goal of 10 s is not met. The locked list of open items has no row for it, so it stands here and in "Design review", row 56. Most of the time is in the operating points of design.py at seven corners, about 0.1 s per corner and call whatever the number of designs in the call, so the search reads its points in batches, and the SLSQP steps, about 30 calls per search, set the time.
