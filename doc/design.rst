==============================
OTA from a design point
==============================

pownoise/design.py derives the whole OTA of the TIA block from a design point by fixed rules and predicts its figures at every locked corner from the device tables. The optimiser holds these predictions as its constraints, so each kind of figure is held here against the signed-off figures of the first cut. Sections 1 to 3 give the design point, the rules and the design file. Sections 4 and 5 give how the operating point and each figure are found, and section 6 their comparison with the first cut's sign-off.


1 Design point
--------------

A design point holds the variables of the search and the passives of the command line. The following table gives its fields, as the design file's ``point`` holds them.

.. list-table::
   :header-rows: 1
   :widths: 18 46 14

   * - Field
     - Meaning
     - First cut
   * - ``pair_w_um``
     - width of M1 and of M2, before rounding to whole fingers
     - 400
   * - ``pair_l_um``
     - length of M1 and M2
     - 1.0
   * - ``pair_i_ua``
     - drain current of each pair device, and of each mirror device
     - 50
   * - ``mirror_l_um``
     - length of ML1 and ML2
     - 4.0
   * - ``mirror_gm_id``
     - gm/ID of the mirror at tt, \|V_DS\| = 1 V and V_SB = 0, which sets its width
     - 5.9 1/V
   * - ``r_f_ohm``
     - feedback resistance
     - 100 kOhm
   * - ``c_f_f``
     - feedback capacitance
     - 1.5 pF
   * - ``c_dut_f``
     - sensor capacitance
     - 10 pF
   * - ``r_dut_ohm``
     - sensor resistance from ``in`` to ``vref``, or none (``null``)
     - none

A width, length, current, gm/ID or R_F that is not positive and finite, and a C_DUT that is negative or infinite, is refused with one line naming the field.


2 Rules
-------

Every other device follows from the point by the rules below, which the design file records under ``rules``. Each width per uA and each length is the first cut's, so the first cut's point gives exactly its drawn sizes.

.. list-table::
   :header-rows: 1
   :widths: 16 62

   * - Part
     - Rule
   * - pair
     - fingers a multiple of four, the fewest of at most 10 um, in two rows, each finger's width rounded to 0.01 um
   * - mirror
     - W = I_ds / (I_D/W at ``mirror_gm_id``), from the tt table at \|V_DS\| = 1 V and V_SB = 0, in an even finger count
   * - cascode
     - L = 1 um, 0.4 um of W per uA of I_ds, an even finger count
   * - tail
     - five times the fingers of bias_p, of the same width and L = 2 um, carrying 2 I_ds
   * - bias_p (MBP)
     - L = 2 um, 0.7 um of W per uA of the bias current, an even finger count
   * - bias_n (MREF, MBN)
     - L = 4 um, 0.1 um of W per uA of the bias current and at least 2 um, one finger each
   * - bias current
     - a fifth of the tail current in each of the two branches, so the supply is 1.4 times the tail current at tt
   * - R_B
     - (vdd - V_GS of MREF) / I_bias at tt, in rppd segments of 1 um width as for R_F
   * - R_F
     - ``r_f_ohm`` at tt, in the nearest whole number of 1 x 43.6 um rppd segments where that lands within 2% of the value, and otherwise in one segment more, each shortened to give the value
   * - C_F
     - a square cap_cmim whose side rounds to 0.1 um, for ``c_f_f`` at the typical corner

The bias branches follow the tail by a fixed ratio, so a small supply budget stays feasible. A bias device needing more than one finger of 10 um, a finger outside the kit's width or length range, and a mirror gm/ID that the tt table does not reach at its length are refused.


3 Design file
-------------

The design file keeps the form that the layout generators and the noise model read: one part per device (``pair``, ``mirror``, ``cascode``, ``tail``, ``bias_p``, ``bias_n``, ``bias_r``, ``feedback_r``, ``feedback_c``) with its device, W, L, fingers or segments and drain current. A file written by design.py adds ``made_by``, the command line that wrote it, ``point`` and ``rules``. design/first_cut.json is written by ``make first-cut``::

    pownoise design --pair-w 400 --pair-l 1 --pair-i 50 --mirror-l 4 --mirror-gm-id 5.9 \
        --rf 100e3 --cf 1.5e-12 --cdut 10e-12 --out design/first_cut.json

Its sizes equal those of design/tia.json, the file the layout reads, part for part (tests/test_design.py). ``pownoise design --design FILE`` reads any design file, with or without a point, and prints its sizes and the table of section 6. A file without a point is predicted at the block's C_DUT of 10 pF and with no R_DUT.


4 Operating point
-----------------

Each corner is the locked corner of signoff/tia.limits.toml: the MOS corner's tables, which hold that corner's temperature, rppd at the corner's resistor corner and temperature (pownoise/passives.py) and cap_cmim at its capacitor corner. The devices are read by terminal voltages from the tables, per um of width, linear in V_GS, V_DS, V_SB and log L, in the log of the current and conductances and linear in the capacitances. Both devices' tables hold V_SB = 0, 0.4, 0.8 and 1.2 V, since the pair's well is at ``vdd`` and the cascodes' sources sit at x1 and x2, about 0.5 V above ``vss``.

Between two swept V_SB the two sweeps are read at the same distance from their own shift of V_GS, which is taken where gm/ID is 10 1/V, and blended linearly. A blend at a fixed V_GS would miss the current between two sweeps by up to 14%, since the body effect moves the threshold. The saturation voltage of each device is PSP's vdss, which the tables hold.

The operating point is solved in the order of the circuit, with the input at ``vref`` and the output at ``vref`` plus the offset.

1. R_B from ``vdd`` into the MREF diode sets ``vcas`` and the reference current.
2. MBN, at V_GS = ``vcas``, feeds the MBP diode, which sets the tail's gate and the bias current.
3. The tail current follows from the tail's V_SD, the pair's V_SB. ML2 carries half of it under MC2 (``dm``, ``x2``), and M2, its gate at ``vref`` and its well at ``vdd``, sets the common source. These three solves feed each other and are repeated eight times, and the point fails when the common source still moves by more than 10 uV on the last pass.
4. MC1 sets ``x1`` with the output at ``vref``, ML1 mirrors M2's current at its own V_DS, and M1 carries the mirrored current with its gate and drain at ``vref`` plus the offset.

A device whose current the tables do not reach, or whose V_DS or V_SB falls outside them, makes the point fail with a message naming it.


5 Figures
---------

The following table gives how each figure is found.

.. list-table::
   :header-rows: 1
   :widths: 22 60

   * - Figure
     - How
   * - supply current
     - reference, bias and tail currents of section 4
   * - loop gain at 10 Hz and at DC
     - the small-signal circuit of every transistor of the OTA (g_m, g_mb, g_ds, C_GS, C_GD, C_GB and the drain and source junctions of pownoise/junctions.py), R_F and C_F at the corner, C_DUT and R_DUT, broken between the OTA's output and the feedback network by the loop bench's Tian probe and solved by nodal analysis
   * - crossover and phase margin
     - the same loop gain from 1 Hz to 10 GHz, 100 points a decade, at its first fall through 1
   * - transimpedance, bandwidth
     - the closed loop driven by a current into ``in``, at 1 kHz and where it falls by 3 dB, as the ac bench reads them; the pole 1/(2 pi R_F (C_F + C_GD of M1)) is given beside it
   * - swing levels
     - the output levels above and below ``vref`` where the loop gain at 10 Hz has fallen to half its value at ``vref``, as the swing bench finds them, with the operating point solved again at each level on a grid of 5 mV and the input current (level - vref) / R_F shared by the pair
   * - tail headroom
     - the tail's V_SD, the pair's V_SB, less its vdss
   * - cascode and mirror room
     - the lesser of MC1's and MC2's V_DS less their vdss, and of ML1's and ML2's, at the balance point
   * - systematic offset
     - v(out) - ``vref``: v(in) - ``vref`` at the balance point of section 4, from the different V_SD of M1 and M2, times (1 + R_F/R_DUT) T/(1 + T) with T at DC where a sensor resistance is given
   * - 3 sigma mismatch offset
     - from the kit's area-scaled mismatch of delvto and factuo of the pair and the mirror (pownoise/mismatch.py), with the mirror's shifts weighted by g_m,ML / g_m1, and the kit's fixed draws of each finger's length and width, which average over the fingers since the extracted block holds every finger as a device

The loop bench reads its gain at 10 Hz, which check-design compares. The DC loop gain is read at 1 mHz, below the pole that M1's C_GD gives the loop at an R_F of many MOhm, and the offset and the optimiser's loop-gain bound take it.

The ceiling (the common source less M1's vdss) and the floor (``x1`` plus MC1's vdss) are given too. The swing levels lie inside them, since the loop gain halves before a device leaves saturation. A loop gain that never reaches 1, as with R_DUT = 1 kOhm, gives no crossover and no phase margin, and both print as none.

Each prediction names the rules of the design that its corner breaks. The following table gives them.

.. list-table::
   :header-rows: 1
   :widths: 22 50

   * - Rule
     - Broken where
   * - tail headroom
     - the tail's V_SD is less than 0.1 V above its vdss
   * - cascode in triode, mirror in triode
     - MC1 or MC2, or ML1 or ML2, sits below its vdss
   * - swing above vref, swing below vref
     - a swing level lies inside 1 Vpp about ``vref``
   * - no crossover
     - the loop gain never falls through 1


6 Against the first cut's sign-off
----------------------------------

``make check-design`` predicts design/first_cut.json at every corner of tests/fixtures/first_cut_signoff.csv, the first cut's figures from ``signoff run signoff/tia.toml`` and its swing bench from ``signoff sim`` at every corner (``make first-cut-figures``), and fails where a figure misses its limit unless the row pownoise:r2:design of signoff/pending lists it as ``[miss crossover ff_low_cold +12.3%]``. The following table gives the limits.

.. list-table::
   :header-rows: 1
   :widths: 22 22 22

   * - Figure
     - Signed-off source
     - Limit
   * - supply current
     - supply_current row
     - within 10%
   * - crossover
     - ``ugf`` of the loop bench
     - within 10%
   * - phase margin
     - phase_margin row
     - within 5 degrees
   * - loop gain at 10 Hz
     - ``gain_10hz`` of the loop bench
     - within 3 dB
   * - swing levels
     - ``high`` and ``low`` of the swing bench
     - within 0.1 V
   * - powerup error
     - powerup row, against the size of the systematic offset
     - within 0.5 mV
   * - 3 sigma offset
     - half the span of mean plus and minus 3 sigma of the offset rows, 40 samples
     - within 30%

The transimpedance and the bandwidth are printed beside them without a limit of this check.

The following table gives the largest error of each figure over the corners in ``make check-design`` on the sources of this document, with no listed miss.

.. list-table::
   :header-rows: 1
   :widths: 22 18 18 14

   * - Figure
     - Largest error
     - At
     - Limit
   * - supply current
     - +1.29%
     - ss_low_hot
     - 10%
   * - crossover
     - +7.87%
     - ss_low_hot
     - 10%
   * - phase margin
     - +2.23 degrees
     - ff_low_cold
     - 5 degrees
   * - loop gain at 10 Hz
     - -0.05 dB
     - sf
     - 3 dB
   * - high swing level
     - -0.012 V
     - ss_high_hot
     - 0.1 V
   * - low swing level
     - +0.009 V
     - ss_high_hot
     - 0.1 V
   * - powerup error
     - -0.02 mV
     - ff_high_cold
     - 0.5 mV
   * - offset mean
     - +0.10 mV
     - ff_high_cold
     - 0.5 mV
   * - 3 sigma offset
     - +1.61%
     - ss_high_hot
     - 30%
   * - transimpedance (shown)
     - +0.01%
     - tt
     - none
   * - bandwidth (shown)
     - -3.40%
     - ff_low_cold
     - none

The crossover and the phase margin read high because the loop holds no wiring capacitance, and the bandwidth reads low against the extracted layout, while it meets the ac bench on the schematics within 0.8% at tt ("Design review", rows 42 and 46). The loop gain and the swing levels meet the benches closely since the tables hold V_DS at 12 points down to 0.05 V and the pair and cascodes are read at their own V_SB.
