# Device tables of sg13_hv_nmos and sg13_hv_pmos

## 1 Contents

`pownoise characterize` sweeps one sg13_hv_nmos and one sg13_hv_pmos alone at each of the five MOS corners and at four values of V_SB, and writes one table per device and corner to build/tables/{device}_{corner}.npz. `make tables` runs it, draws the figures of section 6 into build/plots/, and is part of `make all`. The tables are generated and never committed.

The following table gives the sweeps. Voltages and currents are magnitudes, so a PMOS table reads like an NMOS table. V_SB is the reverse bias of the bulk against the source, so the bulk of sg13_hv_pmos sits V_SB above its source. Both devices are swept at four V_SB, since the input pair has its NWell about 0.7 V above its sources and the cascodes MC1 and MC2 have their sources about 0.5 V above `vss`. Up to 0.7 V the values of \|V_DS\| lie 0.05 to 0.15 V apart, so the output conductance near the saturation edge, which sets the loop gain at the edges of the output swing, is read between close points.

| Quantity | Value |
|---|---|
| Devices | sg13_hv_nmos, sg13_hv_pmos, one finger (ng = 1) |
| Width W | 10 um, fixed; per-width columns scale from it |
| Lengths L | the kit's minimum (0.45 um NMOS, 0.40 um PMOS), 0.6, 0.8, 1.0, 1.4, 2.0, 2.8, 4.0, 5.6, 8.0 um |
| MOS corners | tt (27 C), ss (85 C), ff (-40 C), sf and fs (27 C), sections of cornerMOShv.lib |
| V_SB | 0, 0.4, 0.8 and 1.2 V for both devices, set by a source on the bulk with the device's source at ground |
| DC sweep | \|V_GS\| from 0 to 3.3 V in 10 mV steps, at \|V_DS\| = 0.05, 0.1, 0.2, 0.3, 0.4, 0.55, 0.7, 1.0, 1.3, 1.65, 2.5 and 3.3 V (12 values) |
| DC values | I_D, gm, gmb, gds, C_GG, C_GS, C_GD and PSP's saturation voltage vdss |
| Noise bias | \|V_DS\| = 1.0 V, V_GS for gm/ID = 2.5, 3, 4, 5, 6, 7.5, 10, 12.5, ..., 35 1/V (17 targets), from the DC sweep at that V_DS and V_SB |
| Noise sweep | .noise from 1 Hz to 10 MHz, 10 points a decade (71 frequencies) |
| Noise figures of PSP | sid, sig and cigid of the .op at each bias point |

Every length and V_SB of the DC sweeps also has its noise run, so 2 um is among the noise lengths for the flicker fit to leave out and compare.

## 2 Runs and their limits

Each device, corner, V_SB and length has two ngspice runs, each in its own folder build/characterize/{device}/{corner}/vsb{V_SB}/{dc or noise}_l{L}/ with the kit's .spiceinit, `num_threads=1`, PDK=ihp-sg13g2 and PDK_ROOT set by pownoise/spice.py. The DC run holds the twelve V_GS sweeps and one .ac point. The noise run holds one .op and one .noise for each bias point. The default plan is 800 runs, 400 for each device (10 lengths at 4 V_SB and 5 corners). They go through a thread pool of `--workers` (default: the machine's cores; `make tables WORKERS=N`).

Every limit is a count. A plan that passes one is refused with a message before any run starts. The following table gives the limits and the default plan's counts.

| Limit | Option | Default limit | Default plan |
|---|---|---|---|
| V_GS x V_DS points of one DC run | `--max-sweep-points` | 4000 | 331 x 12 = 3972 |
| bias points x frequencies of one noise run | `--max-noise-points` | 2000 | 17 x 71 = 1207 |
| ngspice runs in all | `--max-runs` | 900 | 800 |
| fewest gm/ID targets reached at one V_SB and length | none | 4 | 11 to 17 |
| fewest V_SB values of a device with the V_SB axis | none | 4 | 4 |

A plan is refused in the same way when its V_SB values do not start at 0 V, do not rise or pass 3.3 V, or when a device named for the V_SB axis is not one of the kit's.

Each data file that ngspice writes must hold exactly the number of rows of its sweep, and every run folder is emptied before its run, so a file left by an earlier run is never read.

## 3 Files and keys

The following table gives the keys of each .npz file. n is the number of noise bias points, m the number of frequencies, and [V_SB, L, V_DS, V_GS] the DC axes. The tables of both devices have the same four V_SB, 0, 0.4, 0.8 and 1.2 V.

| Key | Shape | Unit | Content |
|---|---|---|---|
| format, device, corner, kit, temp_c, w_um, command | scalar | | table format (4), names, temperature in C, W in um, and the command that wrote the file |
| dc_vsb_v, dc_l_um, dc_vds_v, dc_vgs_v | axes | V, um, V, V | DC axes. dc_vsb_v starts at 0 and rises |
| dc_id_a, dc_gm_s, dc_gmb_s, dc_gds_s | [V_SB, L, V_DS, V_GS] | A, S, S, S | drain current, gm, gmb, gds of the W = 10 um device |
| dc_cgg_f, dc_cgs_f, dc_cgd_f | [V_SB, L, V_DS, V_GS] | F | C_GG, C_GS and C_GD, overlaps included (section 4) |
| dc_vdss_v | [V_SB, L, V_DS, V_GS] | V | \|vdss\|, PSP's saturation voltage at the bias |
| dc_id_w_a_um | [V_SB, L, V_DS, V_GS] | A/um | I_D/W |
| dc_gm_id | [V_SB, L, V_DS, V_GS] | 1/V | gm/ID, NaN where I_D is not positive |
| dc_ic | [V_SB, L, V_DS, V_GS] | | inversion coefficient I_D/I_spec of equation 5.18 |
| dc_ft_hz | [V_SB, L, V_DS, V_GS] | Hz | f_T = gm/(2 pi C_GG) |
| dc_cgg_area_f_um2 | [V_SB, L, V_DS, V_GS] | F/um2 | C_GG/(W L) |
| dc_cgb_overlap_f | [V_SB, L] | F | gate-bulk overlap measured by the .ac point |
| ekv_n, ekv_ispec_a, ekv_fit_error | [V_SB, L] | , A, | n and I_spec fitted to equation 5.17, and the largest relative error of gm/ID in the fit |
| noise_vsb_v | [n] | V | V_SB of the bias point, one of dc_vsb_v |
| noise_l_um, noise_w_um | [n] | um | drawn L and W |
| noise_vgs_v, noise_vds_v | [n] | V | bias |
| noise_id_a, noise_gm_s, noise_cgg_f | [n] | A, S, F | \|I_D\|, gm and C_GG at the bias, from the .op before each .noise |
| noise_freq_hz | [m] | Hz | frequencies |
| noise_svg_v2_hz | [n, m] | V^2/Hz | gate-referred voltage PSD, S_In/gm^2 of equation 5.7 |
| noise_white_v2_hz | [n] | V^2/Hz | white part of noise_svg_v2_hz |
| noise_gamma | [n] | | gamma of equation 5.13, noise_white_v2_hz gm / 4kT |
| noise_white_fit_error | [n] | | largest log residual of the white-part fit |
| noise_sid_a2_hz | [n] | A^2/Hz | PSP's white channel noise sid of the drain current |
| noise_sig_a2_hz | [n] | A^2/Hz | PSP's induced gate noise sig, at 1 kHz |
| noise_cigid | [n] | | PSP's cigid, the correlation of the induced gate noise with the drain noise |
| noise_c_ig_f | [n] | F | C_ig of the induced gate noise (section 4) |

`tables.read(device, corner)` returns every key after checking keys, shapes, finite values, the format and the V_SB axis, which must start at 0 V and rise and hold the V_SB of every noise point. A missing, garbled or truncated file fails with a message that names it, and so does a file of an earlier format, which lacks dc_vdss_v (format 3) or the V_SB axis as well (format 2). `tables.read_noise(device, corner)` returns the eleven noise keys that the flicker fit reads: noise_vsb_v, noise_l_um, noise_w_um, noise_vgs_v, noise_vds_v, noise_id_a, noise_gm_s, noise_freq_hz, noise_svg_v2_hz, noise_white_v2_hz and noise_gamma.

## 4 Derived columns

C_GG is PSP's intrinsic cgg plus its overlaps cgsol and cgdol, plus the gate-bulk overlap, which PSP does not report as an operating-point value. The DC run measures that last part once per V_SB and length as the difference between C_GG from an .ac point (the imaginary part of the gate current at 100 kHz) and the sum of the operating-point values, and adds it at every bias. C_GS is cgs plus cgsol and C_GD is cgd plus cgdol.

n and I_spec are fitted per device, corner, V_SB and length to equation 5.17 at \|V_DS\| = 1.0 V, by least squares in log(gm/ID) over the part of the sweep where gm/ID falls steadily with V_GS, down to gm/ID = 3 1/V. The inversion coefficient of every point is then I_D/I_spec.

The noise deck senses the drain current with a 1 ohm current-controlled voltage source while gate, drain and bulk sit on ideal sources, so its output density is the drain noise current S_In. Held gate and bulk hide the induced gate noise and keep the device's own substrate network and gate resistance in S_In, for one finger of 10 um. The table stores S_In/gm^2 with gm of the operating point. The white part S_white comes from a least-squares fit of S(f) = A/f^EF + S_white in log(S), over the frequencies below f_T/10 of the bias point, with at least 8 such frequencies. The build fails when the fit's log residual exceeds 0.05 at any frequency, or when the white part is under a quarter of the PSD at the highest fitted frequency, where flicker would hide it. gamma = S_white gm/(4kT), with T of the corner.

PSP drives a share cigid^2 of its channel noise sid into a gate current as well, which rises with frequency and is sig at 1 kHz. The table keeps C_ig = gm sqrt(sig / (cigid^2 sid)) / (2 pi 1 kHz), so that the gate current is j omega C_ig i_dc/gm for the correlated drain noise i_dc, and C_ig is zero where cigid is. The noise model reads cigid and C_ig beside gamma ("Noise model of the TIA's amplifier", section 2.1).

## 5 Interpolation

`tables.DeviceTable` interpolates any DC column at a given gm/ID, L, \|V_DS\| (by default 1.0 V, that of the noise runs) and V_SB (by default 0), linearly in log(L), in V_DS and in gm/ID, and in the log of the value for every column but V_GS and vdss. Each sweep is first resampled onto a gm/ID grid along the part where gm/ID falls steadily with V_GS. Between two swept V_SB the result is the linear blend of the results at those two, weighted by the distance to each, in the log of the value for the same columns. `DeviceTable.gamma` interpolates gamma between the noise points in gm/ID and log(L) at each swept V_SB and blends in V_SB the same way, and `DeviceTable.noise_at` does so for any other noise key. `DeviceTable.grid` and `DeviceTable.noise_grid` give a column on the gm/ID grid at one swept V_SB and refuse any other value. A point outside the swept lengths, V_DS or V_SB, or at a gm/ID that a length does not reach, fails with a message, so both tables refuse V_SB above 1.2 V and \|V_DS\| below 0.05 V. Corners are separate processes and are not interpolated between. `tables.Tables` holds the corners of one device and gives a column at a named corner and V_SB, or the corner with the highest or lowest value.

The following table gives values at tt and \|V_DS\| = 1.0 V, read with `tables.DeviceTable` from build/tables. `make tables` built those tables on 8 workers from the present sources (the build whose notes section 9 lists), and their arrays equal those of the run in section 8.

| Device | V_SB (V) | L (um) | gm/ID (1/V) | \|V_GS\| (V) | I_D/W (nA/um) | IC | f_T (MHz) | C_GG/(W L) (fF/um2) | vdss (V) | gamma |
|---|---|---|---|---|---|---|---|---|---|---|
| sg13_hv_nmos | 0 | 1.0 | 10 | 0.779 | 1526 | 5.04 | 715 | 3.39 | 0.179 | 0.814 |
| sg13_hv_nmos | 0 | 2.0 | 5 | 1.001 | 3918 | 26.3 | 464 | 3.36 | 0.323 | 0.829 |
| sg13_hv_nmos | 0 | 2.0 | 20 | 0.594 | 75.0 | 0.50 | 50.3 | 2.37 | 0.117 | 0.747 |
| sg13_hv_nmos | 0.8 | 1.0 | 10 | 0.982 | 1589 | 6.31 | 750 | 3.37 | 0.186 | 0.777 |
| sg13_hv_nmos | 0.8 | 2.0 | 20 | 0.820 | 90.7 | 0.74 | 61.2 | 2.36 | 0.120 | 0.710 |
| sg13_hv_pmos | 0 | 1.0 | 10 | 0.791 | 438 | 4.27 | 219 | 3.19 | 0.159 | 0.937 |
| sg13_hv_pmos | 0 | 2.0 | 5 | 1.033 | 1050 | 21.4 | 124 | 3.37 | 0.271 | 0.989 |
| sg13_hv_pmos | 0 | 2.0 | 20 | 0.636 | 19.1 | 0.39 | 13.5 | 2.26 | 0.109 | 0.842 |
| sg13_hv_pmos | 0.8 | 1.0 | 10 | 1.127 | 439 | 5.43 | 222 | 3.15 | 0.168 | 0.873 |
| sg13_hv_pmos | 0.8 | 2.0 | 20 | 0.988 | 23.6 | 0.62 | 16.7 | 2.24 | 0.113 | 0.787 |

At L = 1 um and gm/ID = 10 1/V the body effect lifts \|V_GS\| of sg13_hv_pmos at tt from 0.791 V at V_SB = 0 to 0.971, 1.127 and 1.267 V at 0.4, 0.8 and 1.2 V. Over the same steps n falls from 1.50 to 1.42, 1.37 and 1.33 and gmb/gm from 0.49 to 0.42, 0.37 and 0.34, so the top of the falling gm/ID branch rises from 25.1 to 28.6 1/V. At the same point sg13_hv_nmos has the weaker body effect. Its \|V_GS\| rises from 0.779 V to 0.889, 0.982 and 1.065 V, n falls from 1.34 to 1.28, 1.24 and 1.21, gmb/gm from 0.29 to 0.24, 0.22 and 0.20, and the top of the branch rises from 28.9 to 32.0 1/V.

The fits over all corners give the following ranges. The gamma column covers the noise points from gm/ID = 3 to 25 1/V.

| Device | V_SB (V) | n | I_spec L/W (nA) | largest gm/ID error of the fit | gamma |
|---|---|---|---|---|---|
| sg13_hv_nmos | 0 | 1.31 to 1.43 | 243 to 398 | 11.1% (ff), 8.8% at tt | 0.68 to 1.13 |
| sg13_hv_nmos | 0.4 to 1.2 | 1.19 to 1.35 | 186 to 359 | 10.5% (ff), 8.6% at tt | 0.61 to 1.10 |
| sg13_hv_pmos | 0 | 1.44 to 1.55 | 70 to 133 | 4.1% (ss), 3.7% at tt | 0.77 to 1.09 |
| sg13_hv_pmos | 0.4 to 1.2 | 1.30 to 1.45 | 50 to 116 | 4.8% (ss), 4.2% at tt | 0.71 to 1.06 |

## 6 Figures

Each figure shows gm/ID against the inversion coefficient with the curve of equation 5.17 for the n of the shortest and the longest device, and I_D/W against gm/ID, one curve per length, at tt, \|V_DS\| = 1.0 V and V_SB = 0. A third plot gives \|V_GS\| against gm/ID at L = 1 um, one curve per V_SB.

![sg13_hv_nmos at tt](figures/sg13_hv_nmos_tt.png)

![sg13_hv_pmos at tt](figures/sg13_hv_pmos_tt.png)

Both figures are written by `make figures`, which runs `pownoise plot --corner tt --tables build/tables --out doc/figures`. The committed ones are byte for byte what that command writes from the build/tables of section 5. `make tables` draws the same figures for every corner into build/plots/.

## 7 Cross-checks

tests/test_cross_checks.py meets points of the built tables with ngspice decks of its own, at tt, L = 2 um, \|V_DS\| = 1.0 V, V_SB = 0 and the sweep point nearest gm/ID = 10 1/V, unless the table says otherwise. The figures below are from `build/venv/bin/python -m pytest -q -s tests/test_cross_checks.py` on the build/tables of section 5, in which all 13 tests passed.

| Check | Table | Own run | Bound |
|---|---|---|---|
| gm, sg13_hv_nmos, V_GS = 0.75 V, against (I_D(V_GS + 5 mV) - I_D(V_GS - 5 mV)) / 10 mV from two .op runs | 68.0302 uS | 68.034 uS | 0.5% |
| gm, sg13_hv_pmos, \|V_GS\| = 0.80 V, the same | 20.6005 uS | 20.601 uS | 0.5% |
| C_GG, sg13_hv_nmos, against -Im(I_G)/omega of an .ac run at 100 kHz | 61.7293 fF | 61.7293 fF | 0.2% |
| C_GG, sg13_hv_pmos, the same | 61.4832 fF | 61.4832 fF | 0.2% |
| C_GD, sg13_hv_nmos, against Im(I_G)/omega with the drain driven | 3.75148 fF | 3.75148 fF | 1% |
| C_GD, sg13_hv_pmos, the same | 1.71595 fF | 1.71595 fF | 1% |
| white PSD, sg13_hv_nmos, gm/ID = 5 1/V, against 4kT gamma/gm by hand at 300.15 K | 7.01527e-17 V^2/Hz | 7.01527e-17 V^2/Hz | 1e-9 |
| gamma, the same point, against sid/(4kT gm) from PSP's operating point | 0.8292 | 0.8131 | 3% |
| I_D, sg13_hv_pmos, L = 1 um, \|V_GS\| = 1.5 V, ff against tt | 138.80 uA | 106.81 uA | ratio 1.15 to 1.5 |
| I_D, sg13_hv_nmos, L = 1 um, V_SB = 0.8 V, V_GS = 0.98 V, against an .op run with the bulk at 0 and source, gate and drain moved 0.8 V below it | 15.6063 uA | 15.6063 uA | 0.2% |
| gm, the same point, against the slope of two more .op runs 5 mV either side | 157.142 uS | 157.14 uS | 0.5% |
| I_D, sg13_hv_pmos, L = 1 um, V_SB = 0.8 V, \|V_GS\| = 1.13 V, the same | 4.52348 uA | 4.52348 uA | 0.2% |
| gm, the same point, the same | 44.6785 uS | 44.679 uS | 0.5% |
| vdss, sg13_hv_nmos, gm/ID = 5 1/V, V_GS = 1.00 V, against the vdss of an .op run | 0.321961 V | 0.321961 V | 0.2% |
| vdss, sg13_hv_pmos, gm/ID = 5 1/V, \|V_GS\| = 1.03 V, the same | 0.269428 V | 0.269428 V | 0.2% |
| I_D, sg13_hv_nmos, L = 1 um, V_SB = 0.6 V, V_DS = 0.85 V, V_GS = 1.050 V, from the Surface of pownoise/design.py, against an .op run with the bulk at 0 and source, gate and drain moved 0.6 V below it | 40.0 uA | 39.6515 uA | 3% |
| gm, the same point | 274.955 uS | 273.758 uS | 3% |
| gds, the same point | 3.52944 uS | 3.42507 uS | 15% |
| I_D, sg13_hv_pmos, L = 1 um, V_SB = 0.6 V, \|V_DS\| = 0.85 V, \|V_GS\| = 1.174 V, the same | 12.0 uA | 11.8361 uA | 3% |
| gm, the same point | 78.5078 uS | 77.9532 uS | 3% |
| gds, the same point | 195.745 nS | 186.454 nS | 15% |

The PSD at 10 MHz of the noise point at gm/ID = 5 1/V must also lie between 1.0 and 1.1 times 4kT gamma/gm. gamma from the .noise run is 2% above PSP's channel noise because the gate resistance (about 50 ohm at ng = 1) and the source and drain resistances add their own thermal noise. Below \|V_GS\| of about 0.8 V the PMOS at ff (-40 C) carries less current than at tt, since its threshold rises in the cold, and the check requires that too at 0.4 V.

The V_SB check builds the bias the other way round from the table's deck, which lifts the bulk 0.8 V above a grounded source. Its own deck grounds the bulk and moves source, gate and drain 0.8 V below it. Both reverse-bias the source junction by 0.8 V, while a sign swapped in either deck forward-biases it, and the two currents then part by far more than the bound. The check also requires the table's current at the same \|V_GS\| and V_SB = 0 to be more than twice that of its own run, 35.8 uA against 4.52 uA for sg13_hv_pmos. The size of the body effect is checked by hand. From V_SB = 0 to 0.8 V, \|V_GS\| of sg13_hv_pmos at tt, L = 1 um and gm/ID = 10 1/V rises by 0.336 V, and the check requires 0.2 to 0.45 V.

The vdss checks read the sweep point nearest gm/ID = 5 1/V and run an .op at its bias. They also require vdss to lie between 0.15 V and V_GS, as it must in strong inversion.

The Surface check reads a point between the swept V_SB (0.4 and 0.8 V) and between the swept \|V_DS\| (0.7 and 1.0 V). The Surface solves \|V_GS\| for I_D/W = 4 uA/um (sg13_hv_nmos) and 1.2 uA/um (sg13_hv_pmos), so its I_D is that density by construction, and the check on I_D is a check of the solved \|V_GS\|. The blend of the Surface between two V_SB is described in "OTA from a design point", section 4.

## 8 Build time

The following table gives the wall time of `make tables` from an empty build folder, as `make bench-tables BUILD=/tmp/bench/build VENV=build/venv WORKERS=4` printed it on the present sources, with the 800 runs of the default plan. The build folder lay apart from build/, so the tables in use were left untouched, and the tables it wrote hold the same arrays as build/tables. The machine has 8 cores and was shared with other work, so the run kept to 4 workers.

| ngspice runs | Workers | Wall time | Of which `pownoise characterize` | Load average before (1, 5, 15 min) | Load average after |
|---|---|---|---|---|---|
| 800 | 4 | 71.0 s | 58.3 s | 1.48, 1.24, 1.44 | 2.49, 1.68, 1.58 |

The rest of the time, 12.7 s, is the ten figures of build/plots/. The goal of 2 minutes on 8 cores is met on half of them.

## 9 Model behaviour and limits of the tables

- PSP reports C_GG, C_GS and C_GD without overlaps, the overlaps cgsol and cgdol apart, and no gate-bulk overlap at all. For sg13_hv_nmos the gate-bulk overlap grows with L from 0.13 fF at 0.45 um to 2.04 fF at 8 um (W = 10 um) at every V_SB and corner. That is 0.5 to 2.1% of C_GG at V_SB = 0 and up to 2.8% at 1.2 V, where C_GG below the threshold is smaller. For sg13_hv_pmos it measures zero at every V_SB, although the model card sets a negative cgbovl.
- ngspice's input-referred density divides the output noise by the whole gate-to-drain transfer, which holds omega C_GD beside gm. For long devices at low current f_T falls to a few MHz, so that density sags at the top of the band. The tables therefore store S_In/gm^2 of equation 5.7.
- Above about f_T/10 the drain noise current of a long device at low current rises above its white level. At L = 8 um and the highest gm/ID of each table it reaches 2.2 to 2.7 times that level at 10 MHz for sg13_hv_pmos at V_SB = 0, up to 4.0 times at V_SB = 1.2 V (ff), and 1.3 to 1.6 times for sg13_hv_nmos at every V_SB. The white-part fit leaves those frequencies out, and the flicker fit takes no frequency above the first where the flicker part falls below ten times the white part.
- The flicker slope of sg13_hv_pmos is about 1.15 (the model card's efo = 1.152); that of sg13_hv_nmos is 1.0.
- On the weak-inversion plateau PSP's gm/ID wobbles by up to 3% at currents near 20 pA, where junction leakage also adds to the drain current. Only the part of each sweep where gm/ID falls steadily with V_GS is used for bias points, fits and interpolation.
- At tt, sg13_hv_nmos reaches 27.5 1/V at V_SB = 0 and 30 1/V above it, and sg13_hv_pmos 25 1/V at V_SB = 0 and 27.5 1/V above it, where n is lower. At V_SB = 0.4 V sg13_hv_nmos reaches 30 1/V only at L = 0.6 to 1.4 um and sg13_hv_pmos 27.5 1/V only at 0.4 um. At ff (-40 C), where U_T is smaller, sg13_hv_nmos reaches 35 1/V at every V_SB and sg13_hv_pmos 32.5 1/V at V_SB = 0 and 35 1/V above it. At ss (85 C) sg13_hv_nmos at V_SB = 0 ends at 22.5 1/V and sg13_hv_pmos at 20 1/V. `make tables` on the present sources (the build of section 5) printed the following notes, and its noise runs hold 502 to 680 points per sg13_hv_nmos table and 461 to 670 per sg13_hv_pmos table.

  ```
  note: sg13_hv_nmos tt: gm/ID 30, 32.5, 35 1/V out of reach at L = 0.45, 0.6, 0.8, 1, 1.4, 2, 2.8, 4, 5.6, 8 um
  note: sg13_hv_nmos tt V_SB = 0.4 V: gm/ID 30, 32.5, 35 1/V out of reach at L = 0.45, 2, 2.8, 4, 5.6, 8 um
  note: sg13_hv_nmos tt V_SB = 0.4 V: gm/ID 32.5, 35 1/V out of reach at L = 0.6, 0.8, 1, 1.4 um
  note: sg13_hv_nmos tt V_SB = 0.8 V: gm/ID 32.5, 35 1/V out of reach at L = 0.45, 0.6, 0.8, 1, 1.4, 2, 2.8, 4, 5.6, 8 um
  note: sg13_hv_nmos tt V_SB = 1.2 V: gm/ID 32.5, 35 1/V out of reach at L = 0.45, 0.6, 0.8, 1, 1.4, 2, 2.8, 4, 5.6, 8 um
  note: sg13_hv_nmos ss: gm/ID 25, 27.5, 30, 32.5, 35 1/V out of reach at L = 0.45, 0.6, 0.8, 1, 1.4, 2, 2.8, 4, 5.6, 8 um
  note: sg13_hv_nmos ss V_SB = 0.4 V: gm/ID 25, 27.5, 30, 32.5, 35 1/V out of reach at L = 0.45, 1, 1.4, 2, 2.8, 4, 5.6, 8 um
  note: sg13_hv_nmos ss V_SB = 0.4 V: gm/ID 27.5, 30, 32.5, 35 1/V out of reach at L = 0.6, 0.8 um
  note: sg13_hv_nmos ss V_SB = 0.8 V: gm/ID 27.5, 30, 32.5, 35 1/V out of reach at L = 0.45, 0.6, 0.8, 1, 1.4, 2, 2.8, 4, 5.6, 8 um
  note: sg13_hv_nmos ss V_SB = 1.2 V: gm/ID 27.5, 30, 32.5, 35 1/V out of reach at L = 0.45, 0.6, 0.8, 1, 1.4, 2, 2.8, 4, 5.6, 8 um
  note: sg13_hv_nmos sf: gm/ID 30, 32.5, 35 1/V out of reach at L = 0.45, 0.6, 0.8, 1, 1.4, 2, 2.8, 4, 5.6, 8 um
  note: sg13_hv_nmos sf V_SB = 0.4 V: gm/ID 30, 32.5, 35 1/V out of reach at L = 0.45, 2, 2.8, 4, 5.6, 8 um
  note: sg13_hv_nmos sf V_SB = 0.4 V: gm/ID 32.5, 35 1/V out of reach at L = 0.6, 0.8, 1, 1.4 um
  note: sg13_hv_nmos sf V_SB = 0.8 V: gm/ID 32.5, 35 1/V out of reach at L = 0.45, 0.6, 0.8, 1, 1.4, 2, 2.8, 4, 5.6, 8 um
  note: sg13_hv_nmos sf V_SB = 1.2 V: gm/ID 32.5, 35 1/V out of reach at L = 0.45, 0.6, 0.8, 1, 1.4, 2, 2.8, 4, 5.6, 8 um
  note: sg13_hv_nmos fs: gm/ID 30, 32.5, 35 1/V out of reach at L = 0.45, 0.6, 0.8, 1, 1.4, 2, 2.8, 4, 5.6, 8 um
  note: sg13_hv_nmos fs V_SB = 0.4 V: gm/ID 30, 32.5, 35 1/V out of reach at L = 0.45, 2.8, 4, 5.6, 8 um
  note: sg13_hv_nmos fs V_SB = 0.4 V: gm/ID 32.5, 35 1/V out of reach at L = 0.6, 0.8, 1, 1.4, 2 um
  note: sg13_hv_nmos fs V_SB = 0.8 V: gm/ID 32.5, 35 1/V out of reach at L = 0.45, 0.6, 0.8, 1, 1.4, 2, 2.8, 4, 5.6, 8 um
  note: sg13_hv_nmos fs V_SB = 1.2 V: gm/ID 32.5, 35 1/V out of reach at L = 0.45, 0.6, 0.8, 1, 1.4, 2, 2.8, 4, 5.6, 8 um
  note: sg13_hv_pmos tt: gm/ID 27.5, 30, 32.5, 35 1/V out of reach at L = 0.4, 0.6, 0.8, 1, 1.4, 2, 2.8, 4, 5.6, 8 um
  note: sg13_hv_pmos tt V_SB = 0.4 V: gm/ID 30, 32.5, 35 1/V out of reach at L = 0.4 um
  note: sg13_hv_pmos tt V_SB = 0.4 V: gm/ID 27.5, 30, 32.5, 35 1/V out of reach at L = 0.6, 0.8, 1, 1.4, 2, 2.8, 4, 5.6, 8 um
  note: sg13_hv_pmos tt V_SB = 0.8 V: gm/ID 30, 32.5, 35 1/V out of reach at L = 0.4, 0.6, 0.8, 1, 1.4, 2, 2.8, 4, 5.6, 8 um
  note: sg13_hv_pmos tt V_SB = 1.2 V: gm/ID 30, 32.5, 35 1/V out of reach at L = 0.4, 0.6, 0.8, 1, 1.4, 2, 2.8, 4, 5.6, 8 um
  note: sg13_hv_pmos ss: gm/ID 22.5, 25, 27.5, 30, 32.5, 35 1/V out of reach at L = 0.4, 0.6, 0.8, 1, 1.4, 2, 2.8, 4, 5.6, 8 um
  note: sg13_hv_pmos ss V_SB = 0.4 V: gm/ID 25, 27.5, 30, 32.5, 35 1/V out of reach at L = 0.4 um
  note: sg13_hv_pmos ss V_SB = 0.4 V: gm/ID 22.5, 25, 27.5, 30, 32.5, 35 1/V out of reach at L = 0.6, 0.8, 1, 1.4, 2, 2.8, 4, 5.6, 8 um
  note: sg13_hv_pmos ss V_SB = 0.8 V: gm/ID 25, 27.5, 30, 32.5, 35 1/V out of reach at L = 0.4, 0.6, 0.8, 1, 1.4, 2, 2.8, 4, 5.6, 8 um
  note: sg13_hv_pmos ss V_SB = 1.2 V: gm/ID 25, 27.5, 30, 32.5, 35 1/V out of reach at L = 0.4, 0.6, 0.8, 1, 1.4, 2, 2.8, 4, 5.6, 8 um
  note: sg13_hv_pmos ff: gm/ID 35 1/V out of reach at L = 0.4, 0.6, 0.8, 1, 1.4, 2, 2.8, 4, 5.6, 8 um
  note: sg13_hv_pmos sf: gm/ID 27.5, 30, 32.5, 35 1/V out of reach at L = 0.4, 0.6, 0.8, 1, 1.4, 2, 2.8, 4, 5.6, 8 um
  note: sg13_hv_pmos sf V_SB = 0.4 V: gm/ID 30, 32.5, 35 1/V out of reach at L = 0.4 um
  note: sg13_hv_pmos sf V_SB = 0.4 V: gm/ID 27.5, 30, 32.5, 35 1/V out of reach at L = 0.6, 0.8, 1, 1.4, 2, 2.8, 4, 5.6, 8 um
  note: sg13_hv_pmos sf V_SB = 0.8 V: gm/ID 30, 32.5, 35 1/V out of reach at L = 0.4, 0.6, 0.8, 1, 1.4, 2, 2.8, 4, 5.6, 8 um
  note: sg13_hv_pmos sf V_SB = 1.2 V: gm/ID 30, 32.5, 35 1/V out of reach at L = 0.4, 0.6, 0.8, 1, 1.4, 2, 2.8, 4, 5.6, 8 um
  note: sg13_hv_pmos fs: gm/ID 27.5, 30, 32.5, 35 1/V out of reach at L = 0.4, 0.6, 0.8, 1 um
  note: sg13_hv_pmos fs: gm/ID 25, 27.5, 30, 32.5, 35 1/V out of reach at L = 1.4, 2, 2.8, 4, 5.6, 8 um
  note: sg13_hv_pmos fs V_SB = 0.4 V: gm/ID 30, 32.5, 35 1/V out of reach at L = 0.4 um
  note: sg13_hv_pmos fs V_SB = 0.4 V: gm/ID 27.5, 30, 32.5, 35 1/V out of reach at L = 0.6, 0.8, 1, 1.4, 2, 2.8, 4, 5.6, 8 um
  note: sg13_hv_pmos fs V_SB = 0.8 V: gm/ID 30, 32.5, 35 1/V out of reach at L = 0.4, 0.6, 0.8, 1, 1.4, 2, 2.8, 4, 5.6, 8 um
  note: sg13_hv_pmos fs V_SB = 1.2 V: gm/ID 30, 32.5, 35 1/V out of reach at L = 0.4, 0.6, 0.8, 1, 1.4, 2, 2.8, 4, 5.6, 8 um
  ```

- Equation 5.17 meets PSP's gm/ID of sg13_hv_pmos within 4.8% at every length, corner and V_SB. For sg13_hv_nmos it meets it within 6.1% from L = 0.6 um at tt, ss, sf and fs, and within 8.1 to 10.3% at 0.45 um. At ff the error grows with L from 4.5% at 0.6 um to 11.1% at 8 um.
- The tables of both devices hold V_SB = 0, 0.4, 0.8 and 1.2 V. The input pair of the block has its NWell at `vdd`, about 0.7 V above its sources, and the cascodes MC1 and MC2 have their sources about 0.5 V above `vss`. Both lie between the swept 0.4 and 0.8 V and are read by the linear blend of section 5.
- The tables hold one finger of 10 um. Junction capacitances are not in them. The noise model adds the gate resistance and the substrate network of other widths and finger counts from the model cards ("Noise model of the TIA's amplifier", section 2.1).
- Operating-point values are read from ngspice's printed lines with six significant digits.
