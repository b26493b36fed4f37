===================================
Noise model of the TIA's amplifier
===================================

pownoise/model.py gives the input-referred current noise of the resistive TIA, with the part of each transistor of its amplifier, from the device tables and the flicker fit. It follows "Ultra-low-noise readout circuits for magnetoresistive sensors", section 5.2, equations 5.3 to 5.19, and is vectorised with numpy, so the optimiser and the sweeps evaluate whole grids of design points in one call. Sections 1 to 6 describe the model. The comparison with ngspice on the bare pair bench follows them.


1 Circuit
---------

The amplifier is a single-stage OTA. M1 has its gate at the inverting input and its drain at the output, M2 has its gate at ``vref``, the NMOS mirror has its diode ML2 on M2's side and ML1 at the output, and the PMOS tail MT feeds the pair's common source. R_F and C_F join the output to the input, and the sensor puts C_DUT and, optionally, R_DUT at the input.

The following table gives the devices of the model and the fields of ``model.Design`` that size them. Every field broadcasts as a numpy array does.

.. list-table::
   :header-rows: 1
   :widths: 14 16 34 18

   * - Device
     - Type
     - Width, length
     - Drain current
   * - M1, M2
     - sg13_hv_pmos
     - ``pair_w_um``, ``pair_l_um``
     - ``pair_i_a`` each
   * - ML1, ML2
     - sg13_hv_nmos
     - ``mirror_w_um``, ``mirror_l_um``
     - ``pair_i_a`` each
   * - MT
     - sg13_hv_pmos
     - ``tail_w_um``, ``tail_l_um``
     - 2 ``pair_i_a``

The passive fields and their defaults are ``r_f_ohm`` (100 kOhm), ``c_f_f`` (1.5 pF), ``c_dut_f`` (10 pF) and ``r_dut_ohm`` (infinite, no sensor resistance). Three more fields set the pair's V_SB. ``vdd_v`` (3.3 V) and ``vref_v`` (1.65 V) are the supply and the sensor bias, and ``pair_well_at_vdd`` is True where the pair's NWell and guard ring sit on ``vdd``, as in the block, and False where the pair's bulk sits on its common source. The flag is a boolean or an array of booleans, and the block's case is the default. It sets the pair's V_SB (section 3.1) and its small-signal circuit (section 2.2). ``Design.from_json`` reads the sizes from a design file such as design/tia.json and refuses one whose mirror and tail currents do not follow the pair's.

The model rests on these assumptions.

- The OTA's gain is infinite. Its output current is then zero, and the output node follows whatever the loop needs.
- Every device sits at \|V_DS\| = 1.0 V. The mirror and the tail have their bulks on their sources (V_SB = 0). The pair's operating point is read at its own V_SB, which is \|V_SB\| = vdd - vref - \|V_SG\| with the well at ``vdd`` and zero with the bulk on the source (section 3.1).
- The pair's small-signal circuit follows ``pair_well_at_vdd`` at every design point. With the bulk on the source, the gate-bulk capacitance of M1 and M2 lies between the gate and the common source, together with the gate-source capacitance, and g_mb acts only on the inner bulk's own noise (section 2). With the well at ``vdd``, an AC ground, C_GB lies from each gate to ground, and each pair device drives the common source with g_m + g_mb (section 2.2).
- Every device is drawn in the fewest fingers of at most 10 um (``kit.fingers``), as the pair bench draws it. The number of fingers sets the gate resistance and the substrate network of section 2.1.
- The tail is an ideal current source for the pair's own noise, the mirror has no pole, and no device has output conductance.
- Temperature is that of the corner (27 C at tt, 85 C at ss, -40 C at ff).


2 Equations
-----------

The equations below are those of pownoise/model.py with the pair's bulk on its source. Section 2.2 gives those with its well at ``vdd``. f is the frequency, omega = 2 pi f, and k is Boltzmann's constant. Capacitances are those of M1 unless named otherwise, and M1 and M2 have the same operating point.

::

    (1)  S_I(f)   = 4kT/R_F + S_M1 + S_M2 + S_ML1 + S_ML2 + S_MT
    (2)  G        = 1/R_F + 1/R_DUT
    (3)  C_F'     = C_F + C_GD
    (4)  Y_0      = G + j omega (C_DUT + C_F')
    (5)  Z        = j omega (C_GG - C_GD)
    (6)  K        = Z / (2 (1 + Z/g_m1))
    (7)  S_V,i    = 4kT gamma_i / g_m,i + S_fl,i(f)
    (8)  S_fl,i   = KF I_D^AF / (C_ox L^2 f^EF g_m,i^2) * (W_t / W)^(AF - 1)
    (9)  S_M1     = S_V,M1 |Y_0 + Z/2 + K|^2
    (10) S_M2     = S_V,M2 |Y_0 + Z/2 - K|^2
    (11) S_MLx    = S_V,ML (g_m,ML / g_m1)^2 |Y_0 + Z/2|^2
    (12) S_MT     = S_V,MT (g_m,MT / g_m1)^2 |K|^2

Equations (9) to (12) hold for the flicker part of (7) as written. Section 2.1 splits the white part, 4kT gamma_i / g_m,i, into the channel, the substrate network and the gate resistance, each with its own weight. The following table gives the source of each equation.

.. list-table::
   :header-rows: 1
   :widths: 8 40 52

   * - No.
     - Source
     - Form in the model
   * - 1
     - 5.4 and 5.5
     - The amplifier's part ``amplifier_a2_hz`` is the sum of the five devices. ``rf_a2_hz`` is 4kT/R_F and ``total_a2_hz`` is their sum.
   * - 2, 4
     - 5.3
     - The admittance is the complex sum of "pownoise architecture", section 1, so \|Y\|^2 = G^2 + (omega C)^2. The thesis writes (omega C + 1/R_F)^2, which lies up to 3 dB higher near f = 1/(2 pi R_F C).
   * - 3
     - Design review of the plan, finding 7
     - M1's drain is the output, so its C_GD lies across R_F and is added to C_F.
   * - 5, 6
     - 5.10
     - The tail's current divides between the two channels (2 g_m1) and the two gate capacitances to the common source. Z holds C_GS and C_GB, since the bulk sits on the common source.
   * - 7
     - 5.7 and 5.13
     - gamma comes from the tables' noise runs.
   * - 8
     - 5.16
     - KF, AF and EF per device, corner and length, from the flicker fit. W_t = 10 um is the tables' width, and the last factor keeps flicker falling with gate area at a fixed current density ("Flicker fit of sg13_hv_nmos and sg13_hv_pmos", section 1).
   * - 9
     - 5.6
     - For f well below f_T, K is Z/2 and (9) becomes \|G + j omega (C_DUT + C_F + C_GG)\|^2. C_GD appears once, inside C_GG.
   * - 10
     - 5.8
     - For f well below f_T, (10) becomes \|G + j omega (C_DUT + C_F + C_GD)\|^2. The thesis names the C_GD of M2, which equals that of M1 in a matched pair; in the circuit it is M1's C_GD across R_F.
   * - 11
     - 5.9
     - Both mirror devices have the same part. Noise at the output moves the input by i/g_m1 and the common source by half of that, so the input sees C_DUT + C_F + (C_GG + C_GD)/2.
   * - 12
     - 5.10, 5.11, 5.12
     - At low frequency (12) is S_In,MT (omega (C_GG - C_GD))^2 / (4 g_m1^2), equation 5.11. At high frequency a quarter of the tail's noise reaches the input, where 5.12 gives all of it, because 5.10 leaves out the gate capacitance of M2.

``Model.feedback_pole_hz(design)`` gives the closed-loop pole 1/(2 pi R_F C_F') of (3). At the first cut, with the pair's well at ``vdd``, it is 1015.3 kHz on the sources of this commit, and 1061 kHz without C_GD. The ac bench of the extracted block read a 3 dB bandwidth of 1014.5 kHz at tt in the ``signoff run signoff/tia.toml`` of .ci/run on a fresh clone of this branch.

Equations (9) to (12), and (24) and (25) of section 2.2, are exact for the small-signal circuit of section 1, which ``transfer`` of ``model.Noise`` gives per device as the input-referred PSD per V^2/Hz of gate-referred noise. tests/test_model.py builds that circuit in ngspice, with voltage-controlled current sources for g_m, an ideal unity buffer into R_F and a 1e12 ohm load at the output, and compares each device's transfer from an .ac run. The same deck holds the parts of section 2.1: each pair device has an inner gate behind a zero-volt source and an inner bulk, moved by g_mb and tied through another to the common source or, with the well at ``vdd``, to ground, and the correlated drain and gate currents of (17) and (18) drive it together. ``transfer``, ``transfer_channel``, ``transfer_bulk`` and ``transfer_gate`` of every device must meet the run within 0.02 dB at 50 kHz and 5 MHz. The following table gives the largest miss of any of them, as ``build/venv/bin/python -m pytest -q -s tests/test_model.py -k "small_signal or other_form"`` printed it on the sources of this commit.

.. list-table::
   :header-rows: 1
   :widths: 22 38 20 20

   * - Pair's bulks
     - Pair W / L (um), current
     - 50 kHz (dB)
     - 5 MHz (dB)
   * - On the source
     - 400 / 1.0, 50 uA (first cut)
     - 0.00003
     - 0.00007
   * - On the source
     - 200 / 4.0, 5 uA
     - 0.00008
     - 0.00774
   * - Well at ``vdd``
     - 20 / 1.2, 10 uA
     - 0.00003
     - 0.00004
   * - Well at ``vdd``
     - 11429 / 0.4, 700 uA (optimum)
     - 0.00007
     - 0.00012

The long pair misses most at 5 MHz (M2's bulk), because the run's gain at the output falls to about 100 where M1's C_GD loads it, while the model's gain is infinite. Against the run of the other form, at the 700 uA optimum at 5 MHz, the tail's weight misses by 9.06 dB with the model's bulk on the source and by 7.36 dB with its well at ``vdd``, and M2's by 3.41 and 2.93 dB. That test requires a miss of more than 1 dB, so that the comparison tells the two forms apart.

2.1 Substrate network, gate resistance and induced gate noise
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The kit's PSP cards give every hv device a substrate network (rbulk from the channel's inner bulk to an inner node, rwell from there to the bulk terminal) and a gate resistance, each with its own thermal noise, and a correlated induced gate noise. The device tables run single fingers of W_t = 10 um with gate and bulk held, so their gamma holds the first two at that one size, and (7) scales them with 1/W as it scales the channel. The substrate network does not scale so. The card sets rbulko and rwello to a coefficient times ng/w, and PSP puts NF rbulko into each of NF fingers in parallel, so the network is that coefficient over the finger width, 300 ohm (PMOS) or 400 ohm (NMOS) for 10 um fingers, whatever the number of fingers. Its noise reaches the drain through g_mb, so referred to the gate it stays at 4kT R_sub (g_mb/g_m)^2 as the device grows, while the channel's falls as 1/W. At the model's optima it is the larger part (section 6). The gate resistance falls to the card's rgo, 15 ohm (PMOS) or 35 ohm (NMOS), rather than to zero. The model therefore takes the tables' own share out of gamma and adds each device's own, with the weight that its node gives it.

::

    (13) N_i       = ceil(W_i / 10 um),   beta_i = g_mb,i / g_m,i
    (14) R_sub,i   = (r_bulk + r_well) N_i / W_i
    (15) R_G,i     = R_GO + R_SHG (W_i / (6 N_i) + X_GW) / (2 L_f N_i) + R_INT / (W_i L_f)
    (16) S_ch,i    = 4kT gamma_i / g_m,i - 4kT (W_t / W_i) (R_sub(W_t, 1) beta_i^2 + R_G(W_t, 1, L_i))
    (17) S_M1,w    = S_ch,M1 [(1 - c^2) |A_1|^2 + c^2 |A_1 - j omega C_ig (1 + A_2 / (2 g_m1))|^2]
                   + 4kT R_sub,M1 |beta A_1 + j omega C_GB (1 - K / g_m1)|^2
                   + 4kT R_G,M1 |Y_0 - j omega C_GD|^2
    (18) S_M2,w    = S_ch,M2 [(1 - c^2) |A_2|^2 + c^2 |A_2 - j omega C_ig A_1 / (2 g_m1)|^2]
                   + 4kT R_sub,M2 |beta A_2 + j omega C_GB K / g_m1|^2
                   + 4kT R_G,M2 |Y_0|^2
    (19) S_i,w     = (S_ch,i + 4kT R_sub,i beta_i^2 + 4kT R_G,i) H_i      for ML1, ML2 and MT

A_1 = Y_0 + Z/2 + K and A_2 = Y_0 + Z/2 - K are the brackets of (9) and (10), and H_i is the weight of (11) or (12). With the pair's well at ``vdd`` they are those of section 2.2, which also gives the substrate and gate terms of (17) and (18) that change. beta, C_GB = C_GG - C_GS - C_GD, c and C_ig are those of the pair, and L_f = L + L_VARO (1 + L_VARL 1 um / L). S_M1,w and S_M2,w replace the white part of (9) and (10), and S_i,w that of (11) and (12). The following table gives the source of each equation.

.. list-table::
   :header-rows: 1
   :widths: 8 40 52

   * - No.
     - Source
     - Form in the model
   * - 13, 14
     - The model card (rbulko, rwello) and PSP 103.6, RBULK = NF RBULKO per finger with NF fingers in parallel
     - ``kit.fingers`` and ``kit.substrate_ohm``. The fingers are those of the pair bench. g_mb comes from the tables' new column dc_gmb_s, interpolated as C_GG is.
   * - 15
     - PSP 103.6, RG of one finger with the gate contacted at both ends (ngcon = 2 in the kit's subcircuit), NF fingers in parallel and rgo once
     - ``kit.gate_ohm``. DLSIL and RVPOLY are zero in the cards, and X_GW is PSP's default.
   * - 16
     - The tables' noise runs, gate and bulk held, W_t = 10 um, one finger
     - The tables' white part less the substrate network and gate resistance of their own finger, scaled as (7) scales it. At W = W_t the white noise of a device is the tables' own.
   * - 17, 18
     - PSP 103.6: the share cigid^2 of the channel noise drives a gate current, half into the source and half into the drain
     - The tables' noise runs print PSP's sid, sig (its induced gate noise at 1 kHz) and cigid at every bias point, and keep C_ig = g_m sqrt(sig / (cigid^2 sid)) / (2 pi 1 kHz), so that the gate current is j omega C_ig i_dc / g_m for the correlated drain noise i_dc. M1 draws it from the input, where it takes away part of the correlated share, since both rise with omega. M2 draws it from ``vref``, so it acts only through the halves that enter M2's source and drain, which (18) weighs by A_1 / (2 g_m1).
   * - 17, 18
     - The circuit of section 1 with each pair device's inner bulk moved by v_b against the common source
     - The drain current moves by g_mb v_b and the gate charge by C_GB v_b. For M1 both reach the input, and C_GB raises the weight 2.6 times over that of g_mb alone at the earlier 700 uA optimum at 500 kHz. For M2 the charge flows into ``vref``. The gate resistance's noise lies outside the gate's capacitances, so M1's reaches the input through Y_0 less M1's own C_GD, and M2's through Y_0.
   * - 19
     - The mirror's gates sit on ML2's diode and the tail's on the filtered ``pbias``
     - Their gate and bulk noise reaches the drain as the channel's does.

The following table gives the cards' values (sg13g2_moshv_parm.lib, models sg13g2_hv_nmos_psp and sg13g2_hv_pmos_psp), held in ``kit.PARASITICS``. The cards set them alike for every MOS corner, and PSP does not scale them with temperature: ngspice reads the same rg, lp_rbulk and lp_rwell at all five corners. Their noise is 4kT at the corner's temperature.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Value
     - sg13_hv_nmos
     - sg13_hv_pmos
   * - r_bulk, rbulko w / ng
     - 2000 ohm um
     - 2000 ohm um
   * - r_well, rwello w / ng
     - 2000 ohm um
     - 1000 ohm um
   * - R_SHG, rshg
     - 20 ohm
     - 40 ohm
   * - R_GO, rgo
     - 35 ohm
     - 15 ohm
   * - R_INT, rint
     - 3.0856 ohm um2
     - 0
   * - L_VARO, lvaro
     - 0.03499 um
     - -0.001735 um
   * - L_VARL, lvarl
     - -0.09125
     - 0
   * - X_GW, PSP's default
     - 0.1 um
     - 0.1 um

tests/test_kit.py reads these values back from the cards, and meets ``kit.gate_ohm`` and ``kit.substrate_ohm`` with ngspice's rg and lp_rbulk + lp_rwell of five sizes of each device, from 5 um in one finger to 2000 um in 200, within 1e-5.

``model.Noise`` gives ``parts_substrate`` and ``parts_gate``, the shares of ``parts_thermal`` that the substrate network and the gate resistance bring, and ``transfer_channel``, ``transfer_bulk`` and ``transfer_gate``, the weights of the channel's white noise, of the inner bulk's noise voltage and of the gate resistance's. ``transfer`` stays the weight of a drain noise current over g_m, which flicker noise has. ``gate_v2_hz`` gives each device's gate-referred white PSD with gate and bulk held, S_ch + 4kT R_sub beta^2 + 4kT R_G, which a .noise run of the device alone gives.


2.2 The pair's well at vdd
~~~~~~~~~~~~~~~~~~~~~~~~~~

With ``pair_well_at_vdd`` True the bulks of M1 and M2 sit on ``vdd``, an AC ground. Each pair device's drain current is then g_m v_gs + g_mb v_bs with v_b = 0, so each drives the common source with g_m + g_mb, and C_GB lies from its gate to ground rather than to the common source. M1's C_GB loads the input beside Y_0, and M2's lies from ``vref`` to ground, where it carries no signal. The substrate network's noise drives the inner bulk against ``vdd``. Solving the small-signal circuit of section 1 with these changes, and with the same infinite gain, gives the following equations, where Y_0 is that of (4) and beta that of (13).

::

    (20) g_s       = g_m1 + g_mb1 = g_m1 (1 + beta),   lambda = g_mb1 / g_s = beta / (1 + beta)
    (21) Y_G       = Y_0 + j omega C_GB
    (22) Z         = j omega C_GS
    (23) K         = Z / (2 (1 + Z/g_s))
    (24) A_1       = Y_G + Z/2 + K
         A_2       = Y_G + Z/2 - (1 - 2 lambda) K
    (25) S_M1      = S_V,M1 |A_1|^2
         S_M2      = S_V,M2 |A_2|^2
         S_MLx     = S_V,ML (g_m,ML / g_m1)^2 |Y_G + Z/2 + lambda K|^2
         S_MT      = S_V,MT (g_m,MT / g_m1)^2 |(1 - lambda) K|^2
    (26) in (17)     4kT R_sub,M1 |beta A_1 + j omega C_GB|^2
    (27) in (18)     4kT R_sub,M2 |beta A_2|^2   and   4kT R_G,M2 |Y_G + 2 lambda K|^2

Equation (25) takes the place of (9) to (12), (26) that of M1's substrate term in (17), and (27) those of M2's substrate and gate terms in (18). The rest of (17) and (18) holds with the A_1 and A_2 of (24): M1's gate resistance keeps the weight \|Y_0 - j omega C_GD\|^2, and the induced gate noise the brackets of (17) and (18), with g_m1 as written. In both forms the mirror's bracket is (A_1 + A_2)/2 and the tail's (A_1 - A_2)/2. With g_mb = 0 and C_GB = 0 the equations of this section are those of the bulk on the source exactly. The following table gives the source of each equation.

.. list-table::
   :header-rows: 1
   :widths: 8 40 52

   * - No.
     - Source
     - Form in the model
   * - 20
     - The drain current with the bulk on AC ground, i_d = g_m v_gs + g_mb v_bs
     - A move of the common source changes each pair device's current by g_s times it. beta comes from the tables' dc_gmb_s at the pair's own V_SB (section 3.1).
   * - 21, 22, 23
     - The node equations of the input and of the common source
     - Only C_GS reaches the common source, and the tail's current divides between 2 g_s and the two C_GS. C_GB of M1 joins the input's admittance to ground.
   * - 24, 25
     - The output current set to zero, as for (9) to (12)
     - M1's noise hardly moves the common source below f_T, so A_1 tends to G + j omega (C_DUT + C_F + C_GG), as in (9). M2's noise moves the common source by g_m1/g_s of the input's move, so below f_T M2 sees C_DUT + C_F + C_GD + C_GB + lambda C_GS, where (10) has C_DUT + C_F + C_GD, and the mirror C_DUT + C_F + C_GD + C_GB + (1 + lambda) C_GS/2. The tail's part at low frequency is S_In,MT (omega C_GS)^2 / (4 g_s^2), equation 5.11 with C_GS and g_s.
   * - 26, 27
     - The inner bulk's noise voltage against ``vdd``
     - For M1 the drain current moves by g_mb v_b and the gate charge by C_GB v_b, and the charge now reaches the input whole, since the common source no longer moves with the bulk. For M2 it flows from ``vref`` to ground. The noise of M2's gate resistance moves M2's inner gate, which M1's gate follows, and the common source follows by (g_m1 + Z)/(g_s + Z) of it, so C_GB and g_mb add j omega C_GB + 2 lambda K to Y_0.

``model.transfers`` evaluates the weights of both forms in one pass of whole arrays and takes, at each design point, the form that its ``pair_well_at_vdd`` names, so one call may mix the two. With the bulk on the source it computes the weights as the model did before it held the second form, and check-model's 70 points with the bulk on the source print the same figures (section 7.4). tests/test_model.py checks that the two forms give the same weights, within 1e-12, over a pair's operating point with g_mb and C_GB set to zero, and that either of them alone parts the forms by more than 0.1 dB. At the wide pair of section 6.2, g_mb alone moves M2's weight by up to 1.013 dB and the tail's by 3.294 dB, and C_GB alone by 1.346 and 4.849 dB, as ``build/venv/bin/python -m pytest -q -s tests/test_model.py -k parts_the_forms`` printed them on the sources of this commit. It checks too that a design whose points mix both forms gives each point's parts as a design of that point alone does.


3 Operating points
------------------

Each device's operating point comes from the device tables at \|V_DS\| = 1.0 V, at the model's corner ("Device tables of sg13_hv_nmos and sg13_hv_pmos", sections 3 and 5). The mirror and the tail are read at V_SB = 0, and the pair at its own V_SB (section 3.1). ``model.Lookup`` holds one device at one swept V_SB and starts from the current density I_D/W and the length. ``Model.swept`` holds one for each swept V_SB of sg13_hv_pmos (0, 0.4, 0.8 and 1.2 V), which the pair reads, and ``Model.lookups`` the one at V_SB = 0 of each device, which the mirror and the tail read.

1. The tables' I_D/W, g_mb, C_GG, C_GS, C_GD (per um of width), inversion coefficient and \|V_GS\| are held on the tables' gm/ID grid (2 to 40 1/V in steps of 0.1 1/V) at each length, as logarithms except for \|V_GS\|, which is held linear, and interpolated as ``tables.DeviceTable`` interpolates them, linearly in log L and in gm/ID. At a length of the tables the look-up takes that length's whole reach in gm/ID, up to about 25 1/V for sg13_hv_pmos at tt and V_SB = 0, and up to about 28.5 1/V at V_SB = 1.2 V. ``tables.DeviceTable.at`` refuses the last 0.1 1/V of it where the next length reaches less, since its interpolator weighs that length's missing value by zero.
2. gm/ID is found where the interpolated I_D/W equals the device's. I_D/W falls steadily with gm/ID at every length, so a bisection over the grid's nodes, followed by a linear step within the last interval, gives the exact inverse of that interpolation for whole arrays at once.
3. g_m is gm/ID times I_D, g_mb and the capacitances are the per-width values times W, and the inversion coefficient and \|V_GS\| are read at the same point. C_GB is C_GG less C_GS and C_GD.
4. gamma, and the induced gate noise's cigid and C_ig per um of width, are interpolated between the noise points, linearly in log L and gm/ID. The noise points start at gm/ID = 2.5 1/V and end at the last of the targets up to 35 1/V that the device reaches at that length, corner and V_SB. For sg13_hv_pmos at tt that is 25 1/V at V_SB = 0 and 27.5 1/V above it at most lengths, and for sg13_hv_nmos at tt 27.5 1/V. At ss they end at 20 to 22.5 1/V and at ff at 32.5 to 35 1/V ("Device tables of sg13_hv_nmos and sg13_hv_pmos", section 9). Beyond the noise points each of the three is held at the nearest one, and ``gamma_held`` marks the point.
5. The flicker PSD of (8) uses the fit's coefficients at L and gm/ID, as ``flicker.Fit.psd`` gives them.
6. The number of fingers, R_sub and R_G follow from W and L by (13) to (15).

``Noise.op`` holds the operating point of each device. The following table gives its fields, each an array over the design points.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Field
     - Content
   * - device, w_um, l_um, id_a
     - kit device, size and drain current
   * - vsb_v, vgs_v
     - \|V_SB\| and \|V_GS\| in V
   * - gm_id, gm_s, gmb_s, ic
     - gm/ID in 1/V, g_m and g_mb in S, inversion coefficient of equation 5.18
   * - cgg_f, cgs_f, cgd_f, cgb_f
     - C_GG, C_GS, C_GD and C_GB in F, overlaps included
   * - gamma, ft_hz
     - gamma of equation 5.13, and f_T = g_m / (2 pi C_GG)
   * - cigid, c_ig_f
     - correlation of the induced gate noise and its C_ig in F, of (17) and (18)
   * - fingers, r_sub_ohm, r_gate_ohm
     - N, R_sub and R_G of (13) to (15)
   * - in_tables
     - the tables reach this current density at this length and V_SB
   * - in_span
     - gm/ID lies within the flicker fit's span, 2.5 to 35 1/V with 1% slack (``flicker.GM_ID_LOW``, ``GM_ID_HIGH``)
   * - gamma_held
     - gm/ID lies beyond the noise points, so gamma, cigid and C_ig are those of the nearest

Outside the span the model still evaluates (8), with the fit's quadratic of ln KF in ln gm/ID carried on beyond the span ("Flicker fit of sg13_hv_nmos and sg13_hv_pmos", section 1). Where a length lies outside the tables (0.40 or 0.45 to 8 um), where no gm/ID of the tables gives the device's current density, or where the pair's V_SB falls outside the swept 0 to 1.2 V, in_tables is False and that device's part, the amplifier's noise and the total of that design point are NaN, never zero. When the pair lies outside, every device's part is NaN, since each is referred through the pair's g_m. ``Model.noise(design, freq_hz, strict=True)`` raises ``model.ModelError`` instead, naming the device, its size and current and the reason. ``Model.current_a(role, w_um, l_um, gm_id, vsb_v=0.0)`` gives the drain current that biases the pair, the mirror or the tail at a chosen gm/ID and swept V_SB, so that a grid can be placed inside the span.

A missing or garbled table fails with ``tables.TableError``, a missing or garbled fit with ``flicker.FlickerError``, and a fit that lacks a device at the corner, a width that differs from the tables', an sg13_hv_pmos table without a V_SB axis, an unknown corner, a non-positive size, current, R_F, R_DUT, supply or frequency, a supply at or below ``vref_v``, a well flag that is not True or False, or a negative capacitance with ``model.ModelError``.

tests/test_model.py meets one operating point with ngspice. An sg13_hv_pmos of 20/1.2 um (two fingers, so that each is 10 um wide as in the tables) at \|V_DS\| = 1.0 V and V_SB = 0 is biased at 10 uA by a DC sweep of its gate, and an .op and an .ac run at 100 kHz give its g_m and C_GG. The model gives 87.870 uS and 77.618 fF, and ngspice 87.859 uS and 77.559 fF, 0.01% and 0.08% apart, against a bound of 3%. 1.2 um lies between two of the tables' lengths.

3.1 V_SB of the pair
~~~~~~~~~~~~~~~~~~~~

In the block the pair's NWell and guard ring sit on ``vdd``, while the loop holds both gates at ``vref``. The common source then lies \|V_SG\| above ``vref``, so the pair's own V_SB is

::

    (28) |V_SB| = vdd - vref - |V_SG|(I_D/W, L, |V_SB|)

and depends on itself through the body effect. The model solves (28) for every design point at once.

1. At each swept V_SB_k the pair's look-up finds gm/ID at the pair's current density and reads \|V_SG\|_k there.
2. g_k = V_SB_k + \|V_SG\|_k - (vdd - vref) rises with k, since \|V_SG\| rises with V_SB at a fixed current density. The model fails with ``model.ModelError`` where g does not rise. The root lies between the two neighbouring nodes where g changes sign, at the share g_k / (g_k - g_k+1) of the step, so V_SB is linear in g between them.
3. Every quantity of the operating point (gm/ID, the capacitances, g_mb, the inversion coefficient, \|V_GS\|, gamma, cigid and C_ig) is the blend of those of the two nodes at the same share. \|V_SB\| + \|V_SG\| is then exactly vdd - vref. Each look-up reads only the points whose root lies next to it, so the solve costs four inverse look-ups of \|V_SG\| and two of the whole operating point.
4. With ``pair_well_at_vdd`` False the pair is read at V_SB = 0 by the first look-up alone.

A root below 0 V or above 1.2 V lies outside the tables, and so does one whose bracketing nodes the tables do not reach at the pair's current density. Such a point is NaN. ``strict=True`` refuses it with a ``model.ModelError`` that names the pair, the corner, its size, current and current density, and gives one of three reasons. The model chooses the reason from \|V_SG\| at each swept V_SB, or, where a swept V_SB does not reach the pair's current density, from \|V_SG\| at the end of that reach. Past the strong-inversion end that value bounds the pair's own \|V_SG\| from below, and past the weak-inversion end from above.

- Where the root lies below 0 V, and V_SB = 0 and at least one more swept V_SB reach the current density, the message gives the root extrapolated linearly from the two lowest of those, with two decimals. A root above 1.2 V is extrapolated from the two highest in the same way. A pair of 20/1.2 um at 10 uA at tt with its well at ``vdd`` and ``vref_v`` at 2.6 V, for instance, is refused by ``Model.noise`` with ``strict=True`` on the sources of this commit with "pair (sg13_hv_pmos tt) at W = 20 um, L = 1.2 um, I_D = 1e-05 A, I_D/W = 5e-07 A/um: the pair's V_SB would be -0.09 V, outside the table's 0 to 1.2 V".
- Where fewer of them reach it, but the bound at V_SB = 0 already lies above vdd - vref, or the bound at 1.2 V below it, the message says that "the pair's V_SB would lie below 0 V" or "above 1.2 V", "outside the table's 0 to 1.2 V". A pair of 10/8 um at 20 uA at fs, past the strong-inversion end at every swept V_SB, is refused so.
- Otherwise the message says that no gm/ID of the table gives that current density at that L at the swept V_SB around the pair's own.

At vdd = 3.3 V and vref = 1.65 V the tables keep the root inside almost everywhere. At V_SB = 0, \|V_SG\| reaches at most 1.630 V at tt and 1.655 V at fs, at the lowest gm/ID that they reach, and at V_SB = 1.2 V it falls to no less than 0.835 V at tt and 0.799 V at sf. A root below 0 V is then possible only at the edge of the reach at fs, and one above 1.2 V never. Another ``vref_v`` moves the root, and tests/test_model.py refuses a point with ``vref_v`` at 2.6 V and one at 0.3 V, each beside a point with the bulk on its source that stays finite. At fs it refuses the pair of 10/8 um at 20 uA for its V_SB, checks the bound at each end of the reach, where vdd - vref just past it gives the second reason and just within it the third, and refuses a pair whose root lies just below 0 V, as "-0.00 V", while one just above 0 V stays finite.

``tables.DeviceTable.at`` blends two swept V_SB at the same gm/ID, in the log of the value, while the model blends them at the same current density. At the first cut (400/1.0 um, 50 uA) a root found by brentq on ``DeviceTable.at`` lies at 0.673056 V and the model's at 0.673054 V, and gm/ID there is 15.6196 against the model's 15.6203 1/V. The test requires 1 mV and 0.1%, and the model's root within 1e-9 V of the linear root between the nodes that it computes by hand. The body effect lifts \|V_SG\| of the first cut from 0.690 V at V_SB = 0 to 0.977 V at its own V_SB of 0.673 V, and gm/ID from 15.31 to 15.62 1/V.

The same file meets the pair at its own V_SB with ngspice. The pair bench of the first cut with the well at ``vdd`` (section 7.1) runs an .op, and the model is evaluated at M1's current there, 50.119 uA. The model gives gm/ID = 15.6089 1/V, V_SB = 0.6729 V and \|V_SG\| = 0.9771 V, and ngspice 15.6187 1/V, 0.6728 V and 0.9789 V, against bounds of 1% and 5 mV. M1's \|V_DS\| in the bench is its V_SG, 0.979 V.

The figures of this section are those that ``build/venv/bin/python -m pytest -q -s tests/test_model.py -k "own_vsb or hand_root or op_of_the_device"`` printed on the sources of this commit.


4 What the model leaves out
---------------------------

The model holds the circuit of "Ultra-low-noise readout circuits for magnetoresistive sensors", figure 5.5, and leaves out the following, so its agreement with the bare pair bench says nothing about them.

- The cascodes MC1 and MC2 of the block's mirror and their noise.
- The output stage. The bench has an ideal unity buffer, and the model's gain is infinite, so output conductance, the load at the output and the finite loop gain near crossover (about 10 MHz at the first cut) are not in it.
- The mirror pole, near 50 MHz at the first cut, and the junction capacitances at the common source and at the drains, among them, with the pair's well at ``vdd``, the junctions of the pair's sources to the well.
- The substrate network's own capacitances. Section 2.1 takes it as a resistance that holds the inner bulk, so the bulk's capacitance to the gate, which begins to shunt it at the top of the band in long wide pairs, is left out. At 5 MHz the model's substrate part of M1 lies 1.7% above the bench's at the earlier 700 uA optimum and 8% above it at the large pair of 3000/4.0 um.
- The source and drain junction resistances (rjuns, rjund), the junctions' shot noise and the gate leakage's shot noise, each below 0.01% of the bench's noise in the breakdowns of section 6.
- The induced gate noise of the mirror and the tail, whose gates sit on driven nodes, and any roll-off of PSP's induced gate noise, which the model takes as rising with omega at every frequency.
- Fingers narrower than 10 um. The tables hold 10 um fingers, and a single finger of 5 um reads 0.74% more white noise in the model than in ngspice (section 6).
- \|V_DS\| other than 1.0 V. In the block the tail and the mirror sit at other drain voltages, and with the pair's well at ``vdd`` the tail's \|V_DS\| is the pair's V_SB.
- The bias network (reference, R_B and the tail's gate), whose noise the bench filters with a large ideal capacitor.
- The sensor's own thermal noise. ``rdut_a2_hz`` gives 4kT/R_DUT apart and it is not part of ``total_a2_hz``.
- Mismatch, and corners between the five MOS corners, which are not interpolated.


5 The first cut
---------------

The following table gives each device's part at the first cut of design/tia.json at tt, with the pair's well at ``vdd`` as in the block, in pA/rtHz, as ``build/venv/bin/python -m pownoise.model --tables build/tables --fit build/tables/flicker_fit.json --design design/tia.json`` printed it on the sources of this commit. The thermal part holds the substrate network's and the gate resistance's shares, which are given apart in brackets. The mirror (gm/ID 5.9 1/V) and the tail (4.3 1/V) lie inside the flicker fit's span of 2.5 to 35 1/V.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Part
     - 50 kHz
     - 500 kHz
     - 5 MHz
   * - M1, thermal (substrate, gate) and flicker
     - 0.0463 (0.0093, 0.0055), 0.0260
     - 0.1747 (0.0371, 0.0192), 0.0262
     - 1.6931 (0.3615, 0.1855), 0.0674
   * - M2, thermal (substrate, gate) and flicker
     - 0.0461 (0.0092, 0.0055), 0.0258
     - 0.1692 (0.0337, 0.0201), 0.0252
     - 1.6372 (0.3258, 0.1948), 0.0646
   * - ML1 and ML2 each, thermal (substrate, gate) and flicker
     - 0.0277 (0.0033, 0.0031), 0.0321
     - 0.1035 (0.0124, 0.0117), 0.0379
     - 1.0024 (0.1198, 0.1133), 0.1161
   * - MT, thermal (substrate, gate) and flicker
     - 0.0003 (0.0000, 0.0000), 0.0003
     - 0.0029 (0.0005, 0.0002), 0.0008
     - 0.0286 (0.0050, 0.0024), 0.0022
   * - Amplifier
     - 0.0960
     - 0.2912
     - 2.7556
   * - R_F
     - 0.4071
     - 0.4071
     - 0.4071
   * - Total
     - 0.4183
     - 0.5005
     - 2.7855

M1 runs at V_SB = 0.673 V and \|V_SG\| = 0.977 V, at gm/ID = 15.6 1/V (IC 1.5) with g_m = 781 uS, C_GG = 1101 fF and C_GD = 67.5 fF. It has 40 fingers, g_mb/g_m = 0.385, C_GB = 309 fF, R_sub = 300 ohm, R_G = 15.9 ohm, cigid = 0.497 and C_ig = 560 fF. The amplifier's 0.0960 pA/rtHz at 50 kHz is 8.9 nV/rtHz at the input over \|Y\| = 1.08e-5 S. The substrate network carries 2.1%, 3.3% and 3.5% of the amplifier's noise at 50 kHz, 500 kHz and 5 MHz. ``Model.noise`` of the same design with ``pair_well_at_vdd`` False, V_SB = 0 and the bulk on the source, gives an amplifier noise of 0.0989, 0.2983 and 2.8235 pA/rtHz, so the well at ``vdd`` lowers it by 0.26, 0.21 and 0.21 dB. The pair's own V_SB alone would lower it by 0.29, 0.38 and 0.39 dB, as ``Model._noise`` gives it with the pair's operating point at its own V_SB and the small-signal circuit of the bulk on the source. The small-signal circuit of section 2.2 gives back 0.02, 0.17 and 0.18 dB of that, most of it in M2 and the mirror, which C_GB now shapes, while the tail's part falls to half in pA/rtHz. The figures of this paragraph come from a short Python call of ``model.Model`` at tt on the sources of this commit.

A device's flicker over its thermal part depends on its length and gm/ID and not on its width, since at a fixed current density both scale with 1/W. For the pair at tt and 50 kHz, with its bulk on the source, flicker is 8.9 dB above thermal at L = 0.5 um and gm/ID = 8 1/V, 1.7 dB at 1 um and -4.9 dB at 2 um, and it falls by 3.4 to 4.0 dB for every 4 1/V of gm/ID from 8 to 16 1/V, as ``Fit.psd`` over ``Noise.gate_v2_hz`` of M1 gives them in a short Python call on the sources of this commit, with the pair biased by ``Model.current_a`` at gm/ID = 8, 12 and 16 1/V. These figures hold for single 10 um fingers. In a wider device the substrate network and the gate resistance keep the thermal part from falling as 1/W, so flicker stands lower against it.


6 Speed and checks
------------------

6.1 Speed
~~~~~~~~~

``make bench-model`` times ``Model.noise`` over 100,000 design points drawn at a fixed seed (pair W from 2 to 1000 um, L from 0.4 to 8 um, current from 1 to 300 uA, mirror and tail sizes spread as well) at 50 kHz, and prints the fastest of five calls. It is not a timed test. Every drawn pair has its well at ``vdd``, so every point goes through the V_SB solve of section 3.1. On the sources of this commit, on this machine of 8 cores shared with other work (a load average over one minute of 1.63 to 1.69 before the runs, as the command prints it), ``build/venv/bin/python -m pownoise.model --tables build/tables --fit build/tables/flicker_fit.json`` printed 758.3, 877.1 and 854.8 ms in three runs, or 1.32e5, 1.14e5 and 1.17e5 design points per second. The goal is 1e5 design points per second, and every run meets it. 80.6% of the drawn points lie inside the tables, and the rest cost the same time and give NaN. Loading the tables and the fit took 0.42 to 0.66 s, for the four look-ups of sg13_hv_pmos.

Two earlier comparisons, recorded with commit f6c05f2 and not rerun on these sources, give the cost of the small-signal circuit of section 2.2 and of the V_SB solve. There the sources of commit f6c05f2 printed 788.8, 819.8 and 812.8 ms, and those of commit b4ef44b, whose small-signal circuit held the bulk on the source alone, 822.3, 778.3 and 690.6 ms in runs taken between them, so the circuit of section 2.2 cost less than the spread of the runs. The sources of commit b7b7c8f, which read the pair at V_SB = 0, printed 499.0 and 507.1 ms beside 770.9 ms of those of commit b4ef44b, so the V_SB solve cost about half again the time of the whole model.

6.2 Hand check
~~~~~~~~~~~~~~

tests/test_model.py computes three points by hand from ``tables.DeviceTable`` look-ups, with gm/ID found by root search, ``flicker.Fit.psd`` and equations (2) to (19) written out per device, thermal and flicker apart. The substrate network and the gate resistance are written out from the cards' values, not taken from ``kit``. The first point is a pair of 20/1.2 um at 10 uA, a mirror of 40/3.0 um and a tail of 70/1.7 um, and the third a wide pair of 4000/0.5 um at 400 uA, a mirror of 600/2.4 um and a tail of 1500/1.2 um, so that every length lies between two of the tables' lengths. The second is a point of the grid of section 7. Each has the pair's bulk on its source, so that the hand reads the tables at V_SB = 0. Each part, and each substrate share, must meet the model within 0.01 dB. The amplifier's noise, as ``build/venv/bin/python -m pytest -q -s tests/test_model.py -k hand_calculation`` printed it on the sources of this commit, is given below. Hand and model agree within 0.0001 dB.

.. list-table::
   :header-rows: 1
   :widths: 24 12 22 22 20

   * - Point
     - Frequency
     - Model and hand
     - Substrate network
     - Model over the pair bench in ngspice
   * - 20/1.2 um, 10 uA
     - 50 kHz
     - 0.39155 pA/rtHz
     - 0.4%
     - -0.008 dB
   * - 20/1.2 um, 10 uA
     - 500 kHz
     - 1.08338 pA/rtHz
     - 0.6%
     - -0.002 dB
   * - 20/1.2 um, 10 uA
     - 5 MHz
     - 10.16303 pA/rtHz
     - 0.6%
     - -0.035 dB
   * - 4000/0.5 um, 400 uA
     - 50 kHz
     - 0.04124 pA/rtHz
     - 18.3%
     - -0.021 dB
   * - 4000/0.5 um, 400 uA
     - 500 kHz
     - 0.14523 pA/rtHz
     - 34.3%
     - -0.039 dB
   * - 4000/0.5 um, 400 uA
     - 5 MHz
     - 1.38885 pA/rtHz
     - 36.3%
     - -0.039 dB

6.3 Laws
~~~~~~~~

The same file holds the laws of section 2. R_F's part is exactly 4kT/R_F at 100 kOhm and 10 MOhm. Doubling C_DUT raises the parts of M1, M2 and the mirror at 5 MHz as \|Y\|^2 of (9) to (11) says, within 0.01 dB, and leaves the tail's part alone. At the first cut with the pair's bulk on its source, M1's transfer meets \|G + j omega (C_DUT + C_F + C_GG)\|^2 and M2's meets \|G + j omega (C_DUT + C_F + C_GD)\|^2 at 5 MHz within 0.02 dB, and with C_GG and C_GD exchanged both miss by more than 0.5 dB. With its well at ``vdd`` M1's transfer meets the same \|Y\|^2, while M2's meets it with C_GD + C_GB + lambda C_GS and the mirror's with C_GD + C_GB + (1 + lambda) C_GS/2 in place of C_GG, within 0.02 dB, as section 2.2 gives them. M2's then lies more than 0.2 dB above the \|Y\|^2 with C_GD alone. The tail's part at 50 kHz meets equation 5.11 within 0.01 dB in both forms, with C_GG - C_GD and g_m1 on the source and C_GS and g_s at ``vdd``. With every KF set to zero only the thermal parts are left.

The laws of section 2.1 are these. At the tables' own size, one finger of 10 um, each device's white noise is the tables' 4kT gamma/g_m exactly. At a fixed current density and L = 0.4 um the substrate network's gate-referred noise is the same from 10 um in one finger to 10,000 um in 1000, while its share of the white noise rises from under 1% to over 30%. The substrate network carries 2.1%, 3.3% and 3.5% of the amplifier's noise at 50 kHz, 500 kHz and 5 MHz at the first cut, with its well at ``vdd``, and 37.3%, 62.7% and 64.5% at the earlier 700 uA optimum (pair 17507/0.4 um, mirror 1038/2 um, tail 3194/1 um) with the bulk on the source, as ``build/venv/bin/python -m pytest -q -s tests/test_model.py -k share_is_small`` printed them on the sources of this commit. There, at 5 MHz, C_GB raises M1's bulk weight to over twice that of g_mb alone, while M2's stays within 5% of it. The mirror's and the tail's bulk weights are beta^2 times their channel's. The induced gate noise lowers M1's channel weight at the wide pair of section 6.2 at every frequency, by over 3% at 500 kHz and 5 MHz and by less than the share cigid^2, and with cigid set to zero the channel weight is that of the drain current alone.

6.4 Single devices in ngspice
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

tests/test_model.py biases single devices at a fixed current by a DC sweep of the gate, at \|V_DS\| = 1.0 V with the bulk on the source and the gate on an ideal source, drawn in fingers of at most 10 um, and runs .noise at 1 MHz with every source printed. The white gate-referred PSD is the drain noise less its flicker sources over g_m^2. The model's is ``gate_v2_hz``. Each must meet within 1%, and so must the substrate network's part, rbulk and rwell over g_m^2 against 4kT R_sub beta^2. The following table gives the figures as ``build/venv/bin/python -m pytest -q -s tests/test_model.py -k own_noise_run`` printed them on the sources of this commit. The last column gives the tables' 4kT gamma/g_m, which the model scaled with 1/W alone before section 2.1.

.. list-table::
   :header-rows: 1
   :widths: 28 10 16 16 14 16

   * - Device, corner, W/L (um), fingers
     - gm/ID (1/V)
     - ngspice white (V^2/Hz)
     - Model
     - Substrate share, model
     - Tables scaled with 1/W
   * - sg13_hv_pmos tt, 10/0.4, 1
     - 15
     - 2.69805e-16
     - -0.00%
     - 0.3%, -0.05%
     - -0.0%
   * - sg13_hv_pmos tt, 100/0.4, 10
     - 15
     - 2.80481e-17
     - -0.00%
     - 3.3%, -0.05%
     - -3.8%
   * - sg13_hv_pmos tt, 1000/0.4, 100
     - 15
     - 3.87238e-18
     - -0.01%
     - 24.2%, -0.05%
     - -30.3%
   * - sg13_hv_pmos tt, 17500/0.4, 1750
     - 15
     - 1.33930e-18
     - -0.01%
     - 70.0%, -0.01%
     - -88.5%
   * - sg13_hv_pmos tt, 1000/4.0, 100
     - 12
     - 2.22022e-17
     - -0.02%
     - 5.5%, -0.05%
     - -6.5%
   * - sg13_hv_pmos tt, 5/0.4, 1
     - 15
     - 5.33254e-16
     - +0.74%
     - 0.4%, -0.42%
     - +1.2%
   * - sg13_hv_nmos tt, 1000/2.0, 100
     - 12
     - 3.95107e-18
     - -0.04%
     - 16.7%, -0.03%
     - -31.1%
   * - sg13_hv_pmos ss, 1000/0.4, 100
     - 15
     - 6.86998e-18
     - +0.00%
     - 19.2%, -0.03%
     - -23.2%
   * - sg13_hv_nmos ff, 1000/2.0, 100
     - 12
     - 2.31298e-18
     - -0.05%
     - 18.5%, -0.04%
     - -37.6%

The model's column and the substrate network's are the model over ngspice. Only the single 5 um finger, narrower than the tables' fingers, misses by more than 0.05%.

6.5 The pair's small-signal values at its own V_SB
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

tests/test_model.py meets the pair's small-signal values at its own V_SB with ngspice at two points with the well at ``vdd``, the first cut and the 100 uA optimum of the present model (pair 7506/0.4 um, mirror 148/2 um, tail 456/1 um, section 7.2). The pair bench of section 7.1 runs an .op. A deck of M1 alone then holds its drain, gate and bulk at the voltages that the bench puts on them, with its source on ground, and prints PSP's g_m, g_mb, C_GS, C_GD and C_GG, each capacitance with its overlaps. M1 alone must carry the bench's current and g_m within 0.1%. The model is evaluated at that current and solves its own V_SB. The C_GB of ngspice is C_GG less C_GS and C_GD, plus the gate-bulk overlap, which the deck finds as C_GG at V_GS = 0 from a 100 kHz .ac run less PSP's and which is 0.000 fF at both points. Each of the five values must meet ngspice within 2%, and g_mb and C_GB, each doubled or halved, must miss by more than that.

M1 carries 50.1195 uA at the first cut, at V_SB = 0.6729 V in the model and 0.6728 V in the bench, and 102.1160 uA at the optimum, at 0.8421 V and 0.8486 V. The following table gives the values, as ``build/venv/bin/python -m pytest -q -s tests/test_model.py -k small_signal_at_its_own_vsb`` printed them on the sources of this commit.

.. list-table::
   :header-rows: 1
   :widths: 16 24 18 24 18

   * - Value
     - First cut, model and ngspice
     - Model over ngspice
     - 100 uA optimum, model and ngspice
     - Model over ngspice
   * - g_m (uS)
     - 782.30, 782.79
     - -0.06%
     - 2778.48, 2781.05
     - -0.09%
   * - g_mb (uS)
     - 301.10, 299.81
     - +0.43%
     - 924.49, 925.54
     - -0.11%
   * - C_GS (fF)
     - 725.16, 726.07
     - -0.13%
     - 2008.07, 2013.00
     - -0.25%
   * - C_GB (fF)
     - 308.73, 307.51
     - +0.40%
     - 3016.99, 3006.01
     - +0.37%
   * - C_GD (fF)
     - 67.53, 67.54
     - -0.02%
     - 1242.07, 1243.02
     - -0.08%

Every value lies within 0.5% of ngspice.

6.6 The pair bench, source by source
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

tests/test_model.py also runs the pair bench of section 7 at the earlier 700 uA optimum and at the large pair of 3000/4.0 um at 92 uA (mirror 136/2 um, tail 420/1 um), prints every device's noise sources and sums them into the channel (idid, igig), the substrate network (rbulk, rwell, rjuns, rjund) and the gate resistance (rgate), each referred to the input. Each must meet the model's part within 10%, or 12% for the large pair at 5 MHz, near its f_T of 6.9 MHz, or within 1% of the bench's noise. The following table gives M1's parts, in percent of the bench's noise, ngspice before the model, as ``build/venv/bin/python -m pytest -q -s tests/test_model.py -k bench_breakdown`` printed them on the sources of this commit.

.. list-table::
   :header-rows: 1
   :widths: 26 10 16 16 16 16

   * - Point
     - Frequency
     - M1 substrate
     - M1 gate
     - M1 channel
     - Model over ngspice
   * - Earlier 700 uA optimum
     - 500 kHz
     - 53.61, 53.41
     - 0.88, 0.88
     - 15.70, 15.91
     - +0.00 dB
   * - Earlier 700 uA optimum
     - 5 MHz
     - 55.06, 55.99
     - 0.86, 0.86
     - 16.10, 16.55
     - +0.06 dB
   * - 3000/4.0 um, 92 uA
     - 500 kHz
     - 12.77, 12.78
     - 0.08, 0.08
     - 40.80, 41.20
     - +0.03 dB
   * - 3000/4.0 um, 92 uA
     - 5 MHz
     - 11.34, 12.26
     - 0.10, 0.10
     - 37.00, 40.78
     - +0.25 dB

Without its induced gate noise, M1's channel part would read 16.74% at the optimum at 500 kHz and 48.13% at the large pair, 18% above ngspice's. The other devices' parts lie within 0.21% of the bench's noise of ngspice's, except at the large pair at 5 MHz, where the mirror's channel parts lie up to 0.96% above.

6.7 Check-model with the optima
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The following table gives the model over the bench in dB over check-model's small and large pairs of section 7 with the three optima of ``check_model.EARLIER_OPTIMA`` (8496/0.4 um at 100 uA, 12696/0.4 um at 300 uA and 17507/0.4 um at 700 uA), 67 points with the pair's bulk on its source. The "before" columns are the record of ``make check-model WORKERS=3`` with those optima added to the grid on the sources of commit 40321b6, before the model held the substrate network, the gate resistance and the induced gate noise. The "now" columns are those 67 points of the check-model run of section 7.4 on the sources of this commit, whose grid holds those optima.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Frequency
     - Small pairs, before
     - Small pairs, now
     - Large pairs, before
     - Large pairs, now
     - Optima, before
     - Optima, now
   * - 50 kHz
     - -0.11 to +0.17
     - -0.06 to +0.11
     - -0.27 to -0.17
     - -0.01 to +0.01
     - -2.35 to -0.30
     - +0.00 to +0.01
   * - 500 kHz
     - -0.03 to +0.20
     - -0.02 to +0.16
     - -0.42 to -0.23
     - +0.00 to +0.03
     - -4.76 to -1.00
     - +0.00 to +0.02
   * - 5 MHz
     - -0.01 to +0.21
     - -0.02 to +0.18
     - -0.33 to -0.22
     - +0.00 to +0.25
     - -4.96 to -1.08
     - +0.04 to +0.06

Now every point lies within 0.25 dB. The worst is the large pair of 3000/4.0 um at 5 MHz, whose f_T is 6.9 MHz, where the bench's channel noise of M1 falls 9% below the model's (section 6.6).


7 Comparison with the bare pair bench
-------------------------------------

``make check-model`` (``pownoise check-model``) runs the bare pair bench of "pownoise architecture", section 3.2, in ngspice over a fixed grid at tt, with the pair's bulk on its source and, at ten points, with its well at ``vdd``, and compares its input-referred amplifier noise with the model's ``amplifier_a2_hz`` at 50 kHz, 500 kHz and 5 MHz. R_F is noiseless in the bench and 4kT/R_F is left out of the compared figure, since at 100 kOhm R_F's 0.41 pA/rtHz would hide the transistors ("Design review of the plan", finding 2). Both totals, with 4kT/R_F added, are printed beside it.

7.1 Bench
~~~~~~~~~

pownoise/pair_bench.py writes the bench's deck for one ``model.Design``. The circuit is that of section 1, with the kit's models from ``kit.model_line``. The design's ``pair_well_at_vdd`` chooses between two forms of the bench, which differ only in the bulks of M1 and M2. The following table gives the elements.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Element
     - Bench
   * - M1, M2
     - sg13_hv_pmos of the design's pair size, gates ``in`` and ``vref``, drains ``out`` and ``dm``, sources on the common source ``tail``. Bulks on ``tail`` with the bulk on the source, so V_SB = 0, or on ``vdd`` with the well at ``vdd``, as in the block
   * - ML1, ML2
     - sg13_hv_nmos of the mirror's size, ML2 diode-connected on ``dm``, ML1 at ``out``, sources and bulks on ground
   * - MT
     - sg13_hv_pmos of the tail's size, source and bulk on ``vdd``, gate ``pbias``
   * - MREF, Iref, Cbias
     - a copy of MT, diode-connected on ``pbias``, fed by an ideal current of twice the pair current, with an ideal 1 mF capacitor from ``pbias`` to ``vdd``
   * - Ebuf
     - ideal unity buffer from ``out`` to ``fb``
   * - R_F, C_F
     - ideal, from ``fb`` to ``in``, 100 kOhm with ``noisy=0`` and 1.5 pF
   * - C_DUT, R_DUT
     - ideal, from ``in`` to ``vref``, 10 pF; R_DUT only when the design gives one, noiseless too
   * - Supplies
     - ``vdd`` and ``vref`` from the design's ``vdd_v`` and ``vref_v``, 3.3 V and 1.65 V by default; the input current source ``Iin`` drives ``in``

Devices wider than 10 um are split into fingers of at most 10 um. The deck's title line and the comment above the pair name its form, "bulk on source" or "well at vdd". The deck runs an .op and prints ``id_m1``, ``id_m2`` (A), ``gm_m1``, ``gm_m2`` (S), ``vsd_m1``, ``vsd_mt``, ``vsg_m1`` and ``vsb_m1`` (V), where ``vsb_m1`` is v(vdd) - v(tail) with the well at ``vdd`` and zero with the bulk on the source, then one single-point .noise run per frequency, each printing ``in_50k``, ``in_500k`` and ``in_5meg``, the input-referred noise in pA/rtHz. ``pair_bench.deck(design, sweep=True)`` adds a .noise sweep from 10 Hz to 10 MHz at 10 points a decade, written to spectrum.dat, for the figure of section 7.5.

The bench differs from the model's assumptions in two ways. The ideal buffer holds ``out`` at ``vref``, so M1's \|V_DS\| is its own V_SG and MT's is the pair's V_SB plus its V_SG less vdd - vref, against the tables' 1.0 V. Over the points with the bulk on the source M1's lies from 0.49 to 0.88 V and MT's from 0.78 to 1.17 V, and over those with the well at ``vdd`` from 0.81 to 1.03 V and from 0.62 to 0.85 V. ML1 sits at 1.65 V and ML2 at its V_GS, so the mirror's output conductance moves current from M2 to M1, and M1 carries 2.2 to 4.0% more than the design gives with the bulk on the source and 1.8 to 3.4% more with the well at ``vdd``. The bench's pair gm/ID lies within 1.8% of the model's with the bulk on the source and within 0.8% with the well at ``vdd``, where the model's V_SB lies within 9 mV of the bench's, in the check-model run of section 7.4.

7.2 Grid
~~~~~~~~

The grid has five pair widths, 2, 3, 5, 8 and 12 um, at every length, and four currents per length, 60 points, then four large pairs and six optima, 70 points with the pair's bulk on its source, ten of them again with the pair's well at ``vdd``, and 16 points of the mirror's own variables with the well at ``vdd``, 96 points in all. The model is told where each pair's bulk sits through ``pair_well_at_vdd``. The currents scale with the length so that the pair's gm/ID lies from about 8 to 19 1/V at every width, inside the flicker fit's span of 2.5 to 35 1/V. The mirror and the tail have fixed sizes at each length, which keep them inside the span over that length's currents. The following table gives the grid.

.. list-table::
   :header-rows: 1
   :widths: 14 26 20 20 20

   * - Pair L (um)
     - Pair current, each device (uA)
     - Mirror W / L (um)
     - Tail W / L (um)
     - Pair gate area (um2)
   * - 0.4
     - 1.6, 2.1, 2.7, 3.5
     - 6 / 2
     - 20 / 2
     - 0.8 to 4.8
   * - 1.0
     - 0.62, 0.8, 1.05, 1.35
     - 3 / 2
     - 8 / 2
     - 2 to 12
   * - 4.0
     - 0.18, 0.23, 0.3, 0.39
     - 2 / 2
     - 2.5 / 2
     - 8 to 48

The mirror's points vary the mirror's L and gm/ID, which ``pownoise size`` searches, at two pairs: 100/1 um at 10 uA a side with a 14/2 um tail, and 5668.64/0.6011 um at 87.46 uA with a 122.4/2 um tail, the optimum of ``pownoise size`` for the block's case ("Sizing the amplifier for the least noise", section 5). At each pair the mirror is 2 or 8 um long at gm/ID 3, 6, 10 and 25 1/V, its width the one that carries the pair's current at that gm/ID in the tt table at \|V_DS\| = 1 V, from 0.8 um to 20,793 um.

The four large pairs bring the gate capacitance into the comparison. Their C_GG runs from about a tenth of the 11.5 pF of C_DUT and C_F to over twice C_DUT, and their mirror and tail are sized for a gm/ID near 10 1/V. The following table gives them.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Pair W / L (um)
     - Pair current, each device (uA)
     - Mirror W / L (um)
     - Tail W / L (um)
     - Pair gm/ID in the model (1/V)
   * - 400 / 1.0
     - 54
     - 80 / 2
     - 245 / 1
     - 14.97
   * - 1000 / 2.0
     - 64
     - 95 / 2
     - 291 / 1
     - 14.98
   * - 2000 / 4.0
     - 122
     - 181 / 2
     - 557 / 1
     - 12.00
   * - 3000 / 4.0
     - 92
     - 136 / 2
     - 420 / 1
     - 15.00

Over the small and large pairs with the bulk on the source, the model's pair gm/ID runs from 7.64 to 19.24 1/V, the mirror's from 10.0 to 19.1 1/V and the tail's from 8.1 to 11.5 1/V, so every device of these points lies in the span. The model's flicker part over its thermal part at 50 kHz runs from +8.40 dB (W = 2 um, L = 0.4 um, 3.5 uA) down to -5.51 dB (W = 12 um, L = 4 um, 0.18 uA). Five points have flicker at least 6 dB above thermal, all at L = 0.4 um with gate areas of 1.2 um2 and less. The L = 1 um points lie between -2.9 and +1.9 dB, and the L = 4 um points are thermal-bound, from -1.9 to -5.5 dB, since the mirror's flicker keeps them from going lower. The large pairs lie between -1.39 and +0.01 dB. These figures, and the model's and the bench's gm/ID and V_SB in the tables of this section, are those of the check-model run of section 7.4, and the mirror's and the tail's gm/ID those of ``Model.noise`` over the same points on the same sources.

The optima are the pairs at which the model is least noisy at 50 kHz for 100, 300 and 700 uA a side, over W from 20 um to 60 mm and the tables' lengths, at tt with R_F = 100 kOhm. They show the model where a search for the least noise goes. Three are the optima of the present model. The other three are those of the model before it held the substrate resistances and the gate's own noise (section 2.1), where it read up to 5 dB below ngspice, and they stay in the grid as cases. All six were found with the pair's bulk on its source. Each lies at L = 0.4 um in weak inversion, with the pair's gm/ID of 22.1 to 25.3 1/V inside the flicker fit's span, and its mirror and tail are sized for a gm/ID near 10 1/V. The pairs of the two 100 uA optima, at 25.2 and 25.3 1/V, lie just beyond the noise points of sg13_hv_pmos at V_SB = 0, which end at 25 1/V at L = 0.4 um, so their gamma, cigid and C_ig are held (section 3). tests/test_check_model.py checks that each present optimum beats its neighbours in W and L. The following table gives them.

.. list-table::
   :header-rows: 1
   :widths: 16 16 18 16 16 18

   * - Pair W / L (um)
     - Pair current, each device (uA)
     - Mirror W / L (um)
     - Tail W / L (um)
     - Pair gm/ID in the model (1/V)
     - Optimum of
   * - 7506 / 0.4
     - 100
     - 148 / 2
     - 456 / 1
     - 25.2
     - present model
   * - 9777 / 0.4
     - 300
     - 445 / 2
     - 1369 / 1
     - 23.9
     - present model
   * - 11429 / 0.4
     - 700
     - 1038 / 2
     - 3194 / 1
     - 22.1
     - present model
   * - 8496 / 0.4
     - 100
     - 148 / 2
     - 456 / 1
     - 25.3
     - earlier model
   * - 12696 / 0.4
     - 300
     - 445 / 2
     - 1369 / 1
     - 24.4
     - earlier model
   * - 17507 / 0.4
     - 700
     - 1038 / 2
     - 3194 / 1
     - 23.3
     - earlier model

The points with the pair's well at ``vdd`` run on the bench's second form, and the model reads each pair at its own V_SB (section 3.1) and in the small-signal circuit of section 2.2. They are one small pair per length, 5 um wide at the third of that length's currents, the four large pairs and the three present optima, each with the mirror and tail it has with the bulk on the source. The following table gives the pair's V_SB and gm/ID in the model and in the bench, and the model's gm/ID with the bulk on the source, from the run of section 7.4.

.. list-table::
   :header-rows: 1
   :widths: 18 12 16 16 12 12 14

   * - Pair W / L (um)
     - Current (uA)
     - V_SB, model (V)
     - V_SB, bench (V)
     - gm/ID, model (1/V)
     - gm/ID, bench (1/V)
     - gm/ID, bulk on source (1/V)
   * - 5 / 0.4
     - 2.7
     - 0.708
     - 0.717
     - 13.37
     - 13.38
     - 13.13
   * - 5 / 1.0
     - 1.05
     - 0.647
     - 0.648
     - 13.17
     - 13.12
     - 13.03
   * - 5 / 4.0
     - 0.3
     - 0.623
     - 0.623
     - 12.14
     - 12.04
     - 12.07
   * - 400 / 1.0
     - 54
     - 0.669
     - 0.670
     - 15.25
     - 15.17
     - 14.97
   * - 1000 / 2.0
     - 64
     - 0.660
     - 0.660
     - 15.23
     - 15.15
     - 14.98
   * - 2000 / 4.0
     - 122
     - 0.622
     - 0.622
     - 12.06
     - 11.99
     - 12.00
   * - 3000 / 4.0
     - 92
     - 0.658
     - 0.658
     - 15.24
     - 15.16
     - 15.00
   * - 7506 / 0.4
     - 100
     - 0.843
     - 0.849
     - 27.24
     - 27.23
     - 25.20
   * - 9777 / 0.4
     - 300
     - 0.819
     - 0.825
     - 25.57
     - 25.53
     - 23.90
   * - 11429 / 0.4
     - 700
     - 0.797
     - 0.804
     - 23.38
     - 23.31
     - 22.09

The body effect raises the optima's gm/ID by up to 2.0 1/V, to 27.24 1/V at the 100 uA optimum. That pair stays inside the span. At the swept V_SB of 1.2 V, one of the two that its own V_SB of 0.843 V blends, its current density gives gm/ID = 27.7 1/V, beyond the end of the noise points at 27.5 1/V, so part of its gamma, cigid and C_ig is held as well. The model's flicker part over its thermal part at 50 kHz runs from +5.2 to -3.3 dB over these points.

7.3 Rules
~~~~~~~~~

check-model prints, for every point and frequency, where the pair's bulk sits (``src`` or ``vdd``), the pair's gm/ID and V_SB in the model and in the bench, M1's current in the bench, the model's amplifier noise, the ngspice figure, their difference (model over ngspice, in dB), both totals with 4kT/R_F added, the model's flicker over thermal at 50 kHz and the devices outside the span. Then it prints the worst difference at each frequency, over the whole grid and over the points with the well at ``vdd``, and the most flicker-bound point, and writes every figure to build/check-model/results.csv. The 80 ngspice runs, one folder each under build/check-model/, go through ``spice.run_many`` on a thread pool of ``--workers`` runs (``make check-model WORKERS=N``, every core by default).

The run fails in these cases.

- A point is more than 2 dB off at any frequency and is not listed as a miss.
- No point has a modelled flicker part at least 6 dB above its thermal part at 50 kHz.
- The listed misses are garbled, listed twice or name a point or frequency off the grid.
- A table or the flicker fit is missing or garbled, the tables do not reach a point, a run fails or a deck prints no noise figure.

A point that misses is never dropped from the grid or swapped for another. Either the model is mended at the cause, or the point is listed, with its figure, in the reason of the row pownoise:r1:model_vs_pair of signoff/pending, in the form ``[miss W=2um L=0.4um I=1.6uA f=5MHz +2.31dB]`` with the bulk on the source, or ``[miss W=400um L=1um I=54uA well=vdd f=5MHz +2.31dB]`` with the well at ``vdd`` (f is 50kHz, 500kHz or 5MHz, the figure is model over ngspice with two decimals). A listing covers only the point with its own well, so a miss with the well at ``vdd`` is never covered by the same size listed on its source, nor the other way round. check-model reads that row, prints each listed miss that still misses without failing on it, and prints each listed point that has come within 2 dB, so that it can be taken off the list. Any text in the reason that starts a listing with ``[miss`` and does not keep to the form fails the run.

7.4 Results
~~~~~~~~~~~

The following table gives the differences of the model from ngspice at each frequency over the 70 points with the pair's bulk on its source, as ``build/venv/bin/python -m pownoise check-model --tables build/tables --fit build/tables/flicker_fit.json --workers 4`` printed them on the sources of this commit, with a work folder of its own (240 comparisons in 3.4 s). No point misses, the row lists no miss, and the run passes.

.. list-table::
   :header-rows: 1
   :widths: 14 18 18 18 32

   * - Frequency
     - Small pairs (dB)
     - Large pairs (dB)
     - Optima (dB)
     - Worst
   * - 50 kHz
     - -0.06 to +0.11
     - -0.01 to +0.01
     - -0.00 to +0.01
     - +0.11 dB at 2/0.4 um, 3.5 uA
   * - 500 kHz
     - -0.02 to +0.16
     - +0.00 to +0.03
     - -0.00 to +0.02
     - +0.16 dB at 2/0.4 um, 3.5 uA
   * - 5 MHz
     - -0.02 to +0.18
     - +0.00 to +0.25
     - +0.02 to +0.06
     - +0.25 dB at 3000/4 um, 92 uA

The following table gives the same run's differences at the ten points with the pair's well at ``vdd``, each after those of the same command on the sources of commit b4ef44b, whose model kept the small-signal circuit of the bulk on the source at every point. None misses in either run. Before, the model read low at the large pairs and the optima, by up to 1.21 dB, and most at the top of the band, where C_GB shapes M2 and the mirror. With the circuit of section 2.2 the worst is +0.20 dB, at the 3000/4 um pair at 5 MHz, which reads +0.25 dB with its bulk on the source, near its f_T.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18

   * - Pair W / L (um), current
     - 50 kHz, before and after (dB)
     - 500 kHz, before and after (dB)
     - 5 MHz, before and after (dB)
   * - 5 / 0.4, 2.7 uA
     - -0.07, -0.07
     - +0.02, +0.02
     - +0.04, +0.04
   * - 5 / 1.0, 1.05 uA
     - -0.01, -0.02
     - +0.02, +0.02
     - +0.02, +0.02
   * - 5 / 4.0, 0.3 uA
     - -0.03, -0.03
     - -0.01, +0.00
     - +0.06, +0.07
   * - 400 / 1.0, 54 uA
     - -0.03, -0.02
     - -0.16, +0.00
     - -0.17, +0.00
   * - 1000 / 2.0, 64 uA
     - -0.12, -0.00
     - -0.61, +0.01
     - -0.63, +0.02
   * - 2000 / 4.0, 122 uA
     - -0.47, +0.00
     - -1.00, +0.02
     - -1.01, +0.10
   * - 3000 / 4.0, 92 uA
     - -0.68, +0.01
     - -1.14, +0.02
     - -1.21, +0.20
   * - 7506 / 0.4, 100 uA
     - -0.19, -0.02
     - -0.76, +0.00
     - -0.77, +0.00
   * - 9777 / 0.4, 300 uA
     - -0.26, -0.02
     - -0.82, +0.00
     - -0.82, +0.01
   * - 11429 / 0.4, 700 uA
     - -0.29, -0.03
     - -0.79, +0.00
     - -0.78, +0.02

Among the small pairs the worst point is the shortest and most strongly inverted pair (W = 2 um, L = 0.4 um, 3.5 uA), where M1's V_SD is furthest below the tables' 1.0 V. The 3000/4 um pair at 5 MHz lies near its f_T of 6.9 MHz, where ngspice's channel noise of M1 falls below the model's. Before the model held the substrate resistances and the gate's own noise, the large pairs read 0.2 to 0.4 dB below ngspice and the earlier optima up to 2.35 dB below at 50 kHz and 4.96 dB below at 5 MHz. An ngspice breakdown of the bench's noise by device and source at the 700 uA earlier optimum puts M1's substrate noise (rbulk and rwell) at 53.6% of the total at 500 kHz (section 6.6), where the model gives the substrate network 3.3% of the amplifier's noise at the first cut (section 5).

tests/test_model.py repeats the hand calculation of section 6 at the grid point W = 5 um, L = 1 um, 1.05 uA (mirror 3/2 um, tail 8/2 um) and at a wide pair, and runs the pair bench at each point. The following table gives the amplifier's noise, as ``build/venv/bin/python -m pytest -q -s tests/test_model.py -k hand_calculation`` printed it on the sources of this commit. Hand and model agree within 0.0001 dB at every point.

.. list-table::
   :header-rows: 1
   :widths: 34 14 18 18 16

   * - Point
     - Frequency
     - Model and hand (pA/rtHz)
     - ngspice (pA/rtHz)
     - Model over ngspice (dB)
   * - Grid, 5/1.0 um, 1.05 uA
     - 50 kHz
     - 0.94399
     - 0.94498
     - -0.009
   * - Grid, 5/1.0 um, 1.05 uA
     - 500 kHz
     - 2.49417
     - 2.49050
     - +0.013
   * - Grid, 5/1.0 um, 1.05 uA
     - 5 MHz
     - 23.17006
     - 23.14520
     - +0.009
   * - Section 6, 20/1.2 um, 10 uA
     - 50 kHz
     - 0.39155
     - 0.39193
     - -0.008
   * - Section 6, 20/1.2 um, 10 uA
     - 500 kHz
     - 1.08338
     - 1.08367
     - -0.002
   * - Section 6, 20/1.2 um, 10 uA
     - 5 MHz
     - 10.16303
     - 10.20360
     - -0.035
   * - Wide, 4000/0.5 um, 400 uA
     - 50 kHz
     - 0.04124
     - 0.04134
     - -0.021
   * - Wide, 4000/0.5 um, 400 uA
     - 500 kHz
     - 0.14523
     - 0.14588
     - -0.039
   * - Wide, 4000/0.5 um, 400 uA
     - 5 MHz
     - 1.38885
     - 1.39511
     - -0.039

The following table gives the differences of the model from ngspice at the 16 mirror points, from ``make check-model`` on the sources of this document. At 50 kHz every point lies within 0.41 dB. The mirror of 2377/8 um at gm/ID 25 1/V, at the 100 um pair, reads 2.64 dB low at 5 MHz, since the gate capacitance of ML1 and ML2, about 60 pF each, puts the mirror's pole below 5 MHz and the model gives the mirror no pole (section 1). It stands as a listed miss in the row pownoise:r1:model_vs_pair of signoff/pending. The same mirror at the optimum's pair, 20,793/8 um, reads 1.83 dB low at 5 MHz, inside the limit.

.. list-table::
   :header-rows: 1
   :widths: 26 18 18 18

   * - Pair, mirror L and gm/ID
     - 50 kHz (dB)
     - 500 kHz (dB)
     - 5 MHz (dB)
   * - 100 / 1.0 um, 2 um at 3, 6, 10, 25
     - -0.41 to -0.00
     - -0.13 to -0.00
     - -0.13 to -0.00
   * - 100 / 1.0 um, 8 um at 3, 6, 10, 25
     - -0.02 to -0.01
     - -0.38 to +0.01
     - -2.64 to -0.01
   * - 5668.64 / 0.6011 um, 2 um at 3, 6, 10, 25
     - -0.06 to +0.00
     - -0.01 to -0.00
     - -0.13 to +0.00
   * - 5668.64 / 0.6011 um, 8 um at 3, 6, 10, 25
     - -0.02 to -0.01
     - -0.39 to -0.00
     - -1.83 to -0.02

7.5 Spectra
~~~~~~~~~~~

The figure below gives the model's amplifier noise (lines) and the bench's .noise sweep (markers) from 10 Hz to 10 MHz at three grid points: the most flicker-bound (W = 2 um, L = 0.4 um, 3.5 uA, flicker 8.4 dB over thermal at 50 kHz), the one nearest an even split (W = 400 um, L = 1 um, 54 uA, +0.01 dB) and the most thermal-bound (W = 5668.64 um, L = 0.6011 um, 87.46 uA with a mirror of 20,793/8 um at gm/ID 25 1/V and the well at ``vdd``, -13.0 dB), where the bench rises above the model near 10 MHz, as the mirror's pole that the model leaves out comes in. ``pownoise model-figure`` picks the three points from the model, and their figures are those of ``check_model.predict`` on the sources of this commit. The figure was written on the sources of this commit by ``build/venv/bin/python -m pownoise model-figure --tables build/tables --fit build/tables/flicker_fit.json --workers 4 --out doc/figures/model_vs_spice.png``, the command of ``make model-figure``, with a work folder of its own.

.. image:: figures/model_vs_spice.png

7.6 Without the flicker term
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The fault flicker_dropped (tests/faults/flicker_dropped.patch) sets every device's flicker PSD in model.py to zero. A copy of the sources of this commit, taken by ``git archive HEAD`` and patched by ``patch -p1``, was run with PYTHONPATH set to the copy, as ``build/venv/bin/python -m pownoise check-model --tables build/tables --fit build/tables/flicker_fit.json --workers 4 --pending signoff/pending``, with the tables, the fit and the pending list of the repository and a work folder of its own. At the grid's most flicker-bound point (W = 2 um, L = 0.4 um, 3.5 uA) the model's amplifier noise at 50 kHz then falls from 1.3715 to 0.4875 pA/rtHz, a shift of -8.98 dB, and the total with R_F from 1.4307 to 0.6352 pA/rtHz (-7.05 dB). The run fails with 55 of the 80 points more than 2 dB off at 50 kHz, the worst -8.88 dB against ngspice, and with no point flicker-bound. 46 of them have the pair's bulk on its source, the four large pairs and two optima among them, and 9 have its well at ``vdd``. ``signoff run signoff/tia.toml --only faults`` catches the fault by the printed words "more than 2 dB off".

7.7 What the grid does not test
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The comparison is made on the amplifier's total, in which M1 and M2 carry the same gate-referred noise. A model that exchanged the shaping of M1 by C_GG and of M2 by C_GD would therefore give the same total and pass, so that exchange is tested per device against the small-signal circuit in tests/test_model.py (section 2). A model that shaped M1 by C_GD as well, and so left C_GG out, moves the large pairs by up to 3.0 dB at 500 kHz on the sources of this commit and would fail (tests/test_check_model.py). The tail's part stays below 0.5 dB of the amplifier's noise even at the large pairs, so a tail term left out would move no point past 2 dB, and equation (12) is tested against the small-signal circuit alone. The points with the pair's well at ``vdd`` test the pair's own V_SB in the operating point and the small-signal circuit of section 2.2 on the amplifier's total. That circuit is tested per device against its own run in ngspice (section 2), which the other form misses by up to 9 dB. check-model alone would pass the wrong form, since the circuit of the bulk on the source read the well points at most 1.21 dB low, inside the 2 dB limit. The grid is run at tt alone. Before the model held the substrate resistances, the design review found the 64 small and large pairs within 0.48 dB at ss, ff, sf and fs too, in runs that are not part of check-model.
