# Device tables of sg13_hv_nmos and sg13_hv_pmos

## 1 Contents

`pownoise characterize` sweeps one sg13_hv_nmos and one sg13_hv_pmos alone at each of the five MOS corners and writes one table per device and corner to build/tables/{device}_{corner}.npz. `make tables` runs it, draws the figures of section 6 into build/plots/, and is part of `make all`. The tables are generated and never committed.

The following table gives the sweeps. Voltages and currents are magnitudes, so a PMOS table reads like an NMOS table. Source and bulk are tied, so V_SB = 0.

| Quantity | Value |
|---|---|
| Devices | sg13_hv_nmos, sg13_hv_pmos, one finger (ng = 1) |
| Width W | 10 um, fixed; per-width columns scale from it |
| Lengths L | the kit's minimum (0.45 um NMOS, 0.40 um PMOS), 0.6, 0.8, 1.0, 1.4, 2.0, 2.8, 4.0, 5.6, 8.0 um |
| MOS corners | tt (27 C), ss (85 C), ff (-40 C), sf and fs (27 C), sections of cornerMOShv.lib |
| DC sweep | \|V_GS\| from 0 to 3.3 V in 10 mV steps, at \|V_DS\| = 0.1, 0.2, 0.4, 0.7, 1.0, 1.65, 2.5 and 3.3 V |
| DC values | I_D, gm, gmb, gds, C_GG, C_GS, C_GD |
| Noise bias | \|V_DS\| = 1.0 V, V_GS for gm/ID = 5, 7.5, 10, ..., 25 1/V, from the DC sweep at that V_DS |
| Noise sweep | .noise from 10 Hz to 10 MHz, 10 points a decade (61 frequencies) |
| Noise figures of PSP | sid, sig and cigid of the .op at each bias point |

Every length is also a noise length, so 2 um is among them for the flicker fit to leave out and compare.

## 2 Runs and their limits

Each device, corner and length has two ngspice runs, each in its own folder under build/characterize/ with the kit's .spiceinit, `num_threads=1`, PDK=ihp-sg13g2 and PDK_ROOT set by pownoise/spice.py. The DC run holds the eight V_GS sweeps and one .ac point. The noise run holds one .op and one .noise for each bias point. The default plan is 200 runs, which go through a thread pool of `--workers` (default: the machine's cores; `make tables WORKERS=N`).

Every limit is a count. A plan that passes one is refused with a message before any run starts. The following table gives the limits and the default plan's counts.

| Limit | Option | Default limit | Default plan |
|---|---|---|---|
| V_GS x V_DS points of one DC run | `--max-sweep-points` | 4000 | 331 x 8 = 2648 |
| bias points x frequencies of one noise run | `--max-noise-points` | 2000 | 9 x 61 = 549 |
| ngspice runs in all | `--max-runs` | 400 | 200 |
| fewest gm/ID targets reached at one length | none | 4 | 7 to 9 |

Each data file that ngspice writes must hold exactly the number of rows of its sweep, and every run folder is emptied before its run, so a file left by an earlier run is never read.

## 3 Files and keys

The following table gives the keys of each .npz file. n is the number of noise bias points, m the number of frequencies, and [L, V_DS, V_GS] the DC axes.

| Key | Shape | Unit | Content |
|---|---|---|---|
| format, device, corner, kit, temp_c, w_um, command | scalar | | table format (2), names, temperature in C, W in um, and the command that wrote the file |
| dc_l_um, dc_vds_v, dc_vgs_v | axes | um, V, V | DC axes |
| dc_id_a, dc_gm_s, dc_gmb_s, dc_gds_s | [L, V_DS, V_GS] | A, S, S, S | drain current, gm, gmb, gds of the W = 10 um device |
| dc_cgg_f, dc_cgs_f, dc_cgd_f | [L, V_DS, V_GS] | F | C_GG, C_GS and C_GD, overlaps included (section 4) |
| dc_id_w_a_um | [L, V_DS, V_GS] | A/um | I_D/W |
| dc_gm_id | [L, V_DS, V_GS] | 1/V | gm/ID, NaN where I_D is not positive |
| dc_ic | [L, V_DS, V_GS] | | inversion coefficient I_D/I_spec of equation 5.18 |
| dc_ft_hz | [L, V_DS, V_GS] | Hz | f_T = gm/(2 pi C_GG) |
| dc_cgg_area_f_um2 | [L, V_DS, V_GS] | F/um2 | C_GG/(W L) |
| dc_cgb_overlap_f | [L] | F | gate-bulk overlap measured by the .ac point |
| ekv_n, ekv_ispec_a, ekv_fit_error | [L] | , A, | n and I_spec fitted to equation 5.17, and the largest relative error of gm/ID in the fit |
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

`tables.read(device, corner)` returns every key after checking keys, shapes, finite values and the format. A missing, garbled or truncated file fails with a message that names it. `tables.read_noise(device, corner)` returns the ten noise keys that the flicker fit reads: noise_l_um, noise_w_um, noise_vgs_v, noise_vds_v, noise_id_a, noise_gm_s, noise_freq_hz, noise_svg_v2_hz, noise_white_v2_hz and noise_gamma.

## 4 Derived columns

C_GG is PSP's intrinsic cgg plus its overlaps cgsol and cgdol, plus the gate-bulk overlap, which PSP does not report as an operating-point value. The DC run measures that last part once per length as the difference between C_GG from an .ac point (the imaginary part of the gate current at 100 kHz) and the sum of the operating-point values, and adds it at every bias. C_GS is cgs plus cgsol and C_GD is cgd plus cgdol.

n and I_spec are fitted per device, corner and length to equation 5.17 at \|V_DS\| = 1.0 V, by least squares in log(gm/ID) over the part of the sweep where gm/ID falls steadily with V_GS, down to gm/ID = 3 1/V. The inversion coefficient of every point is then I_D/I_spec.

The noise deck senses the drain current with a 1 ohm current-controlled voltage source while gate and drain sit on ideal sources, so its output density is the drain noise current S_In. Held gate and bulk hide the induced gate noise and keep the device's own substrate network and gate resistance in S_In, for one finger of 10 um. The table stores S_In/gm^2 with gm of the operating point. The white part S_white comes from a least-squares fit of S(f) = A/f^EF + S_white in log(S), over the frequencies below f_T/10 of the bias point, with at least 8 such frequencies. The build fails when the fit's log residual exceeds 0.05 at any frequency, or when the white part is under a quarter of the PSD at the highest fitted frequency, where flicker would hide it. gamma = S_white gm/(4kT), with T of the corner.

PSP drives a share cigid^2 of its channel noise sid into a gate current as well, which rises with frequency and is sig at 1 kHz. The table keeps C_ig = gm sqrt(sig / (cigid^2 sid)) / (2 pi 1 kHz), so that the gate current is j omega C_ig i_dc/gm for the correlated drain noise i_dc, and C_ig is zero where cigid is. The noise model reads cigid and C_ig beside gamma ("Noise model of the TIA's amplifier", section 2.1).

## 5 Interpolation

`tables.DeviceTable` interpolates any DC column at a given gm/ID, L and \|V_DS\| (by default 1.0 V, that of the noise runs), linearly in log(L), in V_DS and in gm/ID, and in the log of the value for every column but V_GS. Each sweep is first resampled onto a gm/ID grid along the part where gm/ID falls steadily with V_GS. `DeviceTable.gamma` interpolates gamma between the noise points in gm/ID and log(L), and `DeviceTable.noise_at` any other noise key the same way. A point outside the swept lengths or V_DS, or at a gm/ID that a length does not reach, fails with a message. Corners are separate processes and are not interpolated between. `tables.Tables` holds the corners of one device and gives a column at a named corner, or the corner with the highest or lowest value.

The following table gives values at tt and \|V_DS\| = 1.0 V from the tables of the run in section 8.

| Device | L (um) | gm/ID (1/V) | I_D/W (nA/um) | IC | f_T (MHz) | C_GG/(W L) (fF/um2) | gamma |
|---|---|---|---|---|---|---|---|
| sg13_hv_nmos | 1.0 | 10 | 1526 | 5.04 | 715 | 3.39 | 0.814 |
| sg13_hv_nmos | 2.0 | 5 | 3919 | 26.3 | 464 | 3.36 | 0.829 |
| sg13_hv_nmos | 2.0 | 20 | 75.0 | 0.50 | 50.3 | 2.37 | 0.747 |
| sg13_hv_pmos | 1.0 | 10 | 438 | 4.27 | 219 | 3.19 | 0.937 |
| sg13_hv_pmos | 2.0 | 5 | 1050 | 21.4 | 124 | 3.37 | 0.989 |
| sg13_hv_pmos | 2.0 | 20 | 19.1 | 0.39 | 13.5 | 2.26 | 0.842 |

The fits over all corners give the following ranges.

| Device | n | I_spec L/W (nA) | largest gm/ID error of the fit | gamma |
|---|---|---|---|---|
| sg13_hv_nmos | 1.31 to 1.43 | 243 to 398 | 11.1% (ff), 8.8% at tt | 0.68 to 0.96 |
| sg13_hv_pmos | 1.44 to 1.55 | 70 to 133 | 4.1% | 0.77 to 1.01 |

## 6 Figures

Each figure shows gm/ID against the inversion coefficient with the curve of equation 5.17 for the n of the shortest and the longest device, and I_D/W against gm/ID, one curve per length, at tt and \|V_DS\| = 1.0 V.

![sg13_hv_nmos at tt](figures/sg13_hv_nmos_tt.png)

![sg13_hv_pmos at tt](figures/sg13_hv_pmos_tt.png)

Both figures are written by `make figures`, which runs `pownoise plot --corner tt --tables build/tables --out doc/figures`. `make tables` draws the same figures for every corner into build/plots/.

## 7 Cross-checks

tests/test_cross_checks.py meets one point of the built tables with an ngspice deck of its own, at tt, L = 2 um, \|V_DS\| = 1.0 V and the sweep point nearest gm/ID = 10 1/V, unless the table says otherwise. The figures below are from `build/venv/bin/python -m pytest -s tests/test_cross_checks.py` on the tables of the run in section 8.

| Check | Table | Own run | Bound |
|---|---|---|---|
| gm, sg13_hv_nmos, V_GS = 0.75 V, against (I_D(V_GS + 5 mV) - I_D(V_GS - 5 mV)) / 10 mV from two .op runs | 68.030 uS | 68.034 uS | 0.5% |
| gm, sg13_hv_pmos, \|V_GS\| = 0.80 V, the same | 20.6005 uS | 20.601 uS | 0.5% |
| C_GG, sg13_hv_nmos, against -Im(I_G)/omega of an .ac run at 100 kHz | 61.7293 fF | 61.7293 fF | 0.2% |
| C_GG, sg13_hv_pmos, the same | 61.4832 fF | 61.4832 fF | 0.2% |
| C_GD, sg13_hv_nmos, against Im(I_G)/omega with the drain driven | 3.75148 fF | 3.75148 fF | 1% |
| C_GD, sg13_hv_pmos, the same | 1.71595 fF | 1.71595 fF | 1% |
| white PSD, sg13_hv_nmos, gm/ID = 5 1/V, against 4kT gamma/gm by hand at 300.15 K | 7.01527e-17 V^2/Hz | 7.01527e-17 V^2/Hz | 1e-9 |
| gamma, the same point, against sid/(4kT gm) from PSP's operating point | 0.8292 | 0.8131 | 3% |
| I_D, sg13_hv_pmos, L = 1 um, \|V_GS\| = 1.5 V, ff against tt | 138.80 uA | 106.81 uA | ratio 1.15 to 1.5 |

The PSD at 10 MHz of the same noise point must also lie between 1.0 and 1.1 times 4kT gamma/gm. gamma from the .noise run is 2% above PSP's channel noise because the gate resistance (about 50 ohm at ng = 1) and the source and drain resistances add their own thermal noise. Below \|V_GS\| of about 0.8 V the PMOS at ff (-40 C) carries less current than at tt, since its threshold rises in the cold, and the check requires that too at 0.4 V.

## 8 Build time

The following table gives the wall time of `make tables` from an empty build/tables/, as `make bench-tables WORKERS=3` printed it on the sources of this commit, on this machine of 8 cores shared with other work. The run kept to 3 workers because the machine was shared. The second row gives, for comparison, the same two commands (`pownoise characterize --workers 3` and `pownoise plot`) on the sources of commit 40321b6, before gmb and PSP's noise figures were added, run just before it.

| Sources | ngspice runs | Workers | Wall time | Of which the runs | Load average before (1, 5, 15 min) |
|---|---|---|---|---|---|
| this commit | 200 | 3 | 18.7 s | 11.2 s | 0.67, 0.83, 1.59 |
| commit 40321b6 | 200 | 3 | 22.2 s | 11.8 s | 0.31, 0.77, 1.59 |

The added column and figures cost no run of their own and no time that the spread between runs shows. The rest of the time is the ten figures of build/plots/ and the fits. The goal of 2 minutes on 8 cores is met with room to spare.

## 9 Model behaviour and limits of the tables

- PSP reports C_GG, C_GS and C_GD without overlaps, the overlaps cgsol and cgdol apart, and no gate-bulk overlap at all. For sg13_hv_nmos the gate-bulk overlap grows with L from 0.13 fF at 0.45 um to 2.04 fF at 8 um (W = 10 um), 0.5 to 2.1% of C_GG. For sg13_hv_pmos it measures zero, although the model card sets a negative cgbovl.
- ngspice's input-referred density divides the output noise by the whole gate-to-drain transfer, which holds omega C_GD beside gm. For long devices at low current f_T falls to a few MHz, so that density sags at the top of the band. The tables therefore store S_In/gm^2 of equation 5.7.
- Above about f_T/10 the drain noise current of a long device at low current rises above its white level, by up to 2.6 times at 10 MHz for sg13_hv_pmos and 1.4 times for sg13_hv_nmos, at L = 8 um and gm/ID of 20 to 25 1/V. The white-part fit leaves those frequencies out, and the flicker fit should too.
- The flicker slope of sg13_hv_pmos is about 1.15 (the model card's efo = 1.152); that of sg13_hv_nmos is 1.0.
- On the weak-inversion plateau PSP's gm/ID wobbles by up to 3% at currents near 20 pA, where junction leakage also adds to the drain current. Only the part of each sweep where gm/ID falls steadily with V_GS is used for bias points, fits and interpolation.
- gm/ID = 25 1/V is out of reach at ss (85 C) for both devices, and 22.5 1/V too for sg13_hv_pmos. At fs, 25 1/V is out of reach for sg13_hv_pmos at L of 1.4 um and more. `pownoise characterize` prints these as notes, and the noise runs hold 70 to 90 points per table.
- Equation 5.17 meets PSP's gm/ID within 3 to 6% at most lengths and corners, and within 11% for sg13_hv_nmos at ff.
- The tables hold V_SB = 0 only. The input pair of the block has its NWell at `vdd`, about 0.7 V above its sources, which the tables do not cover.
- The tables hold one finger of 10 um. Junction capacitances are not in them. The noise model adds the gate resistance and the substrate network of other widths and finger counts from the model cards ("Noise model of the TIA's amplifier", section 2.1).
- Operating-point values are read from ngspice's printed lines with six significant digits.
