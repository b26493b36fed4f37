# pownoise

## 1 What it is

pownoise sizes the input stage of a closed-loop resistive transimpedance amplifier (R-TIA) on IHP SG13G2 for minimum input-referred current spot noise at a chosen frequency. It is a Python package with a command line. It runs ngspice on the kit's 3.3 V thick-oxide devices (sg13_hv_nmos, sg13_hv_pmos), builds device tables, evaluates an analytical noise model of the input pair, the mirror load and the tail, and searches W, L and I_ds of the pair with scipy. The method follows "Ultra-low-noise readout circuits for magnetoresistive sensors", section 5.2.

The tool proves itself on a TIA block, `tia`, which is laid out, extracted and signed off with the `signoff` command. The block is a single-stage OTA with a PMOS input pair, a cascoded NMOS mirror load and a PMOS tail, closed by R_F = 100 kOhm (rppd) and C_F = 1.5 pF (cap_cmim) and run from 3.3 V with a 10 pF sensor. Its layouts are drawn by the project's klayout.db primitives, and no kit PCell or kit cell is placed.

The following table lists the cells of the block and how far each has come.

| Cell | Contents | State |
|---|---|---|
| tia_pair | M1 and M2 (sg13_hv_pmos, 400/1.0 um, 40 fingers), common-centroid in two rows with end dummies, n-tap guard ring tied to `vdd` | drawn; drc, lvs and pex pass in `signoff run signoff/tia.toml` |
| tia_mirror | ML1, ML2 (40/4.0 um) and cascodes MC1, MC2 (20/1.0 um), sg13_hv_nmos in a p-tap ring | drawn; drc, lvs and pex pass in `signoff run signoff/tia.toml` |
| tia_ota | tia_pair and tia_mirror as instances; MT (70/2.0 um, 10 fingers) and MBP (14/2.0 um, 2 fingers) in one row inside an n-tap ring on `vdd`; MREF and MBN (2/4.0 um) in a p-tap ring on `vss`; R_B, eight rppd segments of 1.0 by 43.6 um | drawn; drc, lvs and pex pass in `signoff run signoff/tia.toml` |
| tia_feedback | R_F, nine rppd segments of 1.0 by 43.6 um in series, under C_F, one cap_cmim of 31.6 by 31.6 um, in a p-tap ring tied to `vss` | drawn; drc, lvs and pex pass in `signoff run signoff/tia.toml` |
| tia | tia_ota with tia_feedback below it, joined in Metal3 | drawn; drc, lvs and pex pass in `signoff run signoff/tia.toml` |

The bias has two branches of about 20 uA each. R_B runs from `vdd` into MREF, a diode-connected sg13_hv_nmos whose gate-source voltage (1.50 V at tt) biases the cascodes MC1 and MC2 as `vcas`. MBN, a copy of MREF, draws the same current from MBP, a diode-connected sg13_hv_pmos, and MBP's gate `pbias` sets the tail MT at five times that current. A resistor into a diode has one operating point, so the bias needs no start-up circuit.

The ports of the three upper cells are given below. tia_feedback has a `vss` port beside the two of the plan, because every rppd body and the cell's p-tap ring are tied to it, so the cell has no floating node when a bench places it alone.

| Cell | Ports |
|---|---|
| tia | in out vref vdd vss |
| tia_ota | inn out vref vdd vss |
| tia_feedback | a (input side, C_F top plate) b (output side, C_F bottom plate) vss |

The sizes are the hand-made first cut of "pownoise architecture", section 2.2. The device tables are built (section 5), the flicker fit is made (section 6), and the noise model is written and meets ngspice on the bare pair bench (section 7). The optimiser and the emitted schematics are not built yet. Section 8 says where the open items are kept.

### 1.1 Sign-off of the first cut

Every sign-off bench leaves nothing on `out` but its own wiring and puts a purely capacitive sensor from `in` to `vref`, of 10 pF for every row but phase_margin_1p, which takes 1 pF. The block's figures hold under these conditions alone. A capacitance on `out` lowers the phase margin, so an off-chip load is driven through a buffer. A sensor resistance from `in` loads the OTA through R_F and lowers the loop gain and the transimpedance ("Design review", row 11), so a low-resistance sensor such as a TMR element is not served by this block.

The following table gives the worst figure of each row of the specification over the seven locked corners, on the extracted block, from the `signoff run signoff/tia.toml` of .ci/run on a clean clone (SIGNOFF PASS). Stretch rows are marked.

| Row | Limit | Worst | Corner |
|---|---|---|---|
| noise_50k | at most 1.2 pA/rtHz | 0.486 pA/rtHz | ss_low_hot |
| bandwidth | at least 200 kHz | 832 kHz | ss_high_hot |
| phase_margin | at least 50 deg | 83.1 deg | ff_high_cold |
| supply_current | at most 1.5 mA | 0.163 mA | ff_low_cold |
| powerup | at most 10 mV | 1.00 mV | ss_high_hot |
| transimpedance | 75 to 125 kOhm | 89.4 and 110.9 kOhm | ff_low_cold and ss_high_hot |
| noise_5k (stretch) | at most 3 pA/rtHz | 0.535 pA/rtHz | ss_low_hot |
| offset_3sigma (stretch) | within 5 mV | -2.37 mV | tt, 40 samples |
| offset_3sigma_corners (stretch) | within 5 mV | -2.41 mV | ss_high_hot, 40 samples |
| thd (stretch) | at most -60 dB | -81.1 dB | ss_low_hot |
| area (stretch) | at most 50000 um2 | 9546 um2 | bounding box of tia |
| step_overshoot (stretch) | at most 20 % | 0 % | every corner |
| phase_margin_1p (stretch) | at least 50 deg | 62.1 deg | ff_high_cold |

Every fault of signoff/tia.toml is caught in the same run.

The picture below shows the block as drawn, tia_ota above and tia_feedback below. It is written by `make picture`.

![Layout of tia](doc/tia_layout.png)

## 2 Set-up

On a fresh machine of this kind, the project is set up and checked by exactly two commands, run from the repository's root.

```
make
make test
```

`make` is the main job. It builds every layout, netlist and device table from source into build/. `make test` passes the pytest tests.

## 3 Tools

The project needs the tools below. Each was found on this machine at the version given.

| Tool | Used for | Found |
|---|---|---|
| `signoff` | the project's sign-off (DRC, LVS, extraction, benches, faults) | 1.6c |
| ngspice | device sweeps, noise runs and benches | ngspice-45 |
| Magic | extraction for LVS and parasitics | 8.3.629 |
| netgen | LVS | 1.5.321 |
| KLayout | kit DRC deck, Python module klayout.db for layout and rule checks | 0.30.8, module 0.30.12 |
| xschem | schematics and symbols of the cells, and their netlists, written headless by `make netlist` | 3.4.7 |
| Python | the package, with klayout, numpy, scipy, matplotlib and pytest, which pip installs from pyproject.toml | 3.11.7 |
| IHP SG13G2 kit | models, DRC deck, layer map, under `$PDK_ROOT/ihp-sg13g2` | |

`signoff` judges what the project has built and builds nothing itself. Only a run whose last line reads SIGNOFF PASS is signed off.

The machine's environment sets `PDK` to another kit. The kit's ngspice start-up file loads its device models from `$PDK_ROOT/$PDK`, so every ngspice run that the project starts sets `PDK=ihp-sg13g2` itself.

## 4 Make targets

The following table lists the Makefile targets that exist now.

| Target | Action |
|---|---|
| `make`, `make all` | builds every layout to build/gds/{cell}.gds, every netlist to build/netlist/{cell}.spice and the device tables |
| `make layout` | builds the layouts alone |
| `make netlist` | writes the netlist of each cell from its schematic in cells/ with `xschem -n -s -q -x` and the kit's xschemrc |
| `make picture` | writes doc/tia_layout.png, the layout of `tia` in the kit's layer colours (KLayout, sg13g2.lyp) |
| `make tables` | runs `pownoise characterize` into build/tables/ and `pownoise plot` into build/plots/, on `WORKERS` ngspice runs at once (default: every core) |
| `make figures` | writes doc/figures/{device}_tt.png from the tables |
| `make bench-tables` | removes the tables, times `make tables` and prints the number of ngspice runs, the wall time and the load average; not a timed test |
| `make fit` | fits KF, its slope and curvature in gm/ID, AF and EF to the device tables into build/tables/flicker_fit.json, with its report under build/flicker/; part of `make all`, and fails when a fitted point, the held-out length of 2 um or a point above V_SB = 0 lies more than 1 dB off, or when a bias point lends the fit no frequency |
| `make flicker` | makes the same fit and writes the committed report doc/flicker_fit.md and doc/figures/flicker_{device}.png |
| `make bench-model` | times the noise model over 100,000 random design points at 50 kHz and prints design points per second; not a timed test |
| `make check-model` | runs `pownoise check-model`, the model against the bare pair bench in ngspice over the fixed grid at tt, on `WORKERS` runs at once; fails when a point not listed in signoff/pending is more than 2 dB off, or when no point is flicker-bound (section 7) |
| `make model-figure` | writes doc/figures/model_vs_spice.png, the model against the bench's spectrum at three grid points |
| `make first-cut` | writes design/first_cut.json with `pownoise design` from the first cut's design point |
| `make check-design` | runs `pownoise check-design`, design.py's predictions for design/first_cut.json against its signed-off figures in tests/fixtures/first_cut_signoff.csv; fails when a figure misses its limit and is not listed in signoff/pending (section 8) |
| `make first-cut-figures` | after a `signoff run`, runs the swing bench at every corner with `signoff sim` and writes tests/fixtures/first_cut_signoff.csv from the run's figures |
| `make size-cases` | runs `pownoise size` for the block's case (R_F = 100 kOhm, C_F = 1.5 pF, C_DUT = 10 pF, 50 kHz, 0.3 mA) into build/size/tia.json and for a case where the amplifier dominates (R_F = 10 MOhm, C_F = 0.5 pF, --min-bw 10k) into build/size/tia_10meg.json |
| `make check-optimizer` | holds the block case's optimum against a dense grid of the noise model under the same constraints (section 9) |
| `make bench-size` | times one size call of the block's case and prints its wall time and evaluations; not a timed test |
| `make pareto` | writes doc/figures/size_pareto.png, the optimum noise and its device parts against the supply budget from 0.05 to 1.5 mA |
| `make test` | builds the tables and the flicker fit, which the cross-checks and the model's tests read, and runs pytest |
| `make check-guard` | runs rules/guard_ring.py on the pair's layout, and fails with "guard ring missing" unless a closed n-tap ring in the NWell surrounds every PMOS gate, with Metal1 closing around the gates over it and a contact under that metal at least every 2 um |
| `make check-geometry` | runs rules/pair_geometry.py on the pair's layout (M1 and M2 centroids within 1 nm, a dummy at the end of each row) |
| `make check-mim` | runs rules/mim_contacts.py on the layout of tia_feedback (every Vmim exactly 0.42 um square and at least 0.42 um from the next, MIM and TopMetal1 around it by at least 0.36 and 0.42 um, every MIM contacted) |
| `make signoff` | runs `signoff run signoff/tia.toml` |

Each netlist holds its own cell as a subcircuit and nothing else, so every cell is defined once among the five. The ports follow the pin order of the cell's symbol, and those of tia, which has no symbol, the `sim_pinnumber` of its pins. xschem needs `~/.xschem`, which `make netlist` and .ci/run create when it is missing. The schematics open in xschem with the same settings:

```
PDK=ihp-sg13g2 XSCHEM_USER_LIBRARY_PATH=$PWD/cells \
    xschem --rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc cells/tia.sch
```

A whole `signoff run` takes minutes. Its report and each tool's log are written to build/signoff/tia/.

A single bench runs on the extracted cells with `signoff sim signoff/tia.toml BENCH`, or on the schematics with `--schematic`, at every corner or at one given by `--corner`. The swing and margin benches are read by no row, so only `signoff sim` runs them. The swing bench steps the input current out from zero, finds the loop gain at 10 Hz at each point with a Tian probe between tia_ota and tia_feedback, and prints `high` and `low`, the output levels in V above and below the rest point where the loop gain has fallen 6 dB below `gain0`, its value at zero input. The run fails when the loop gain of either side stays above half up to 30 uA.

The margin bench finds the phase margin twice. It prints `ugf` (MHz) and `pm` (deg) from the Tian probe, and `ugf_closed` and `pm_closed` from the loop gain T = r / (1 - r), where r is the closed-loop transimpedance over the ideal one of tia_feedback alone. It also prints `peak_db`, the highest r in dB, and `direct`, the share of the ideal gain that reaches `out` from `in` through C_F without the amplifier, at the Tian crossover. The second form leaves that share out, so it reads a few degrees below the first.

## 5 Device tables

`pownoise characterize` sweeps one sg13_hv_nmos and one sg13_hv_pmos of W = 10 um alone at the five MOS corners and at ten lengths from the kit's minimum to 8 um. Both devices are swept at V_SB = 0, 0.4, 0.8 and 1.2 V, since the block's pair has its NWell at `vdd` and its cascodes sit with their sources above `vss`. A DC run per V_SB and length sweeps V_GS from 0 to 3.3 V at twelve V_DS from 0.05 to 3.3 V and saves I_D, gm, gmb, gds, C_GG, C_GS, C_GD and PSP's saturation voltage vdss. A noise run per V_SB and length biases the device at gm/ID from 2.5 to 35 1/V where it reaches them, saves PSP's channel and induced gate noise of each bias point, and runs .noise from 1 Hz to 10 MHz. The plan is 800 ngspice runs. Each device and corner becomes build/tables/{device}_{corner}.npz, with I_D/W, gm/ID, the inversion coefficient of equation 5.18, f_T, C_GG per unit gate area and the gamma of equation 5.13 as derived columns. pownoise/tables.py reads the files, checks them and interpolates in gm/ID, L, V_DS and V_SB at a named corner. `pownoise characterize --help` gives every option and limit.

doc/tables.md describes the sweeps, the keys of the files, the fits, the cross-checks against separate ngspice runs, the build time and the model's quirks, with a figure of each device at tt.

The following table lists the modules of the package.

| Module | Role |
|---|---|
| cli.py, `__main__.py` | command line `pownoise` with the subcommands characterize, plot, flicker, check-model, model-figure, design, check-design, size and check-optimizer |
| kit.py | SG13G2 facts: model library sections, corner temperatures, device W and L ranges |
| spice.py | ngspice runs, one folder each, with the kit's .spiceinit; printed figures and wrdata files |
| characterize.py | DC and .noise sweeps of single devices |
| tables.py | device tables: derived columns, .npz files, checks and interpolation |
| plots.py | figures of the device tables |
| flicker.py | fit of KF, AF and EF of equation 5.16 to the .noise tables, its report and its plots |
| model.py | input-referred current noise of the TIA's amplifier, per device, from the tables and the fit |
| pair_bench.py | deck writer for the bare differential-pair TIA bench |
| check_model.py | the model against the pair bench over a fixed grid, and its figure |
| passives.py | rppd and cap_cmim values at the resistor and capacitor corners, from the kit's model cards |
| junctions.py | drain and source junction capacitance of the hv MOS devices, from the kit's model cards |
| mismatch.py | one-sigma mismatch of the hv MOS devices, from the kit's mismatch library |
| design.py | the whole OTA from a design point by fixed rules, and its predicted figures at every locked corner |
| check_design.py | design.py's predictions against the first cut's signed-off figures |
| optimize.py | `pownoise size`, the noise-optimal search under design.py's figures at every locked corner, and its dense-grid check |
| layout/ | klayout.db primitives and the cell generators |

## 6 Flicker fit

`make fit` fits the flicker noise of equation 5.16 of "Ultra-low-noise readout circuits for magnetoresistive sensors", section 5.2.4, to the gate-referred flicker part of the device tables, for both devices at each of the five MOS corners. pownoise/flicker.py holds the fit and reads the tables through tables.py. The command writes the coefficients to build/tables/flicker_fit.json and the plots of every corner to build/plots/. `make flicker` writes the committed report, doc/flicker_fit.md, with one figure per device in doc/figures/.

The models' flicker bows against equation 5.16, so ln KF is a quadratic in ln(gm/ID) at each length, with AF and EF per length, and the fit takes every bias point at V_SB = 0 from gm/ID 2.5 to 35 1/V, as far as the noise points of each corner reach. That covers a mirror in strong inversion and a pair in weak inversion at the cold corner, where gm/ID reaches 35 1/V. A fixed KF per length misses the tables by up to 3.4 dB, and one set over every length by up to 7.8 dB. The sets are interpolated in log L between lengths, and beyond the span the quadratic is carried on while the model flags the device as outside it. The 2 um length takes no part in the fit, nor do the points above V_SB = 0 of either device, and both are compared with it. In the `make flicker` run of this commit the fitted points lie within 0.17 dB, the 2 um length within 0.08 dB and the points above V_SB = 0 within 0.32 dB, against a limit of 1 dB for each. The noise points end where the devices stop reaching gm/ID: at 27.5 1/V for sg13_hv_nmos and 25 1/V for sg13_hv_pmos at V_SB = 0 at tt, at 22.5 and 20 1/V at ss (85 C), and at 35 and 32.5 1/V at ff (-40 C). The coefficients hold for the tables' width of 10 um. At another width W the fitted PSD is multiplied by (10 um / W)^(AF - 1), so that flicker falls with gate area at a fixed current density, as in the kit's models, whatever AF is.

## 7 Noise model

pownoise/model.py gives the input-referred current noise of the TIA at a design point: the amplifier's part, that of R_F and the part of each of M1, M2, ML1, ML2 and MT, thermal and flicker apart, following equations 5.3 to 5.19 of "Ultra-low-noise readout circuits for magnetoresistive sensors". The thermal part holds each device's substrate network and gate resistance for its own number of fingers, from the kit's model cards, and the pair's induced gate noise. `model.Model(corner)` loads the tables and the flicker fit of one corner, and `Model.noise(design, freq_hz)` takes a `model.Design` whose fields are numpy arrays, so whole grids are evaluated in one call (about 1.2e5 design points per second, `make bench-model`). Operating points come from the tables at |V_DS| = 1.0 V by an inverse look-up of the current density. The mirror and the tail are read at V_SB = 0. The pair is read at its own V_SB, which `Design.pair_well_at_vdd` sets: with the pair's NWell at `vdd`, as in the block and by default, |V_SB| = vdd - vref - |V_SG| is solved between the swept V_SB of the tables, and with the bulk on the source V_SB = 0. The well also sets the small-signal circuit: with the well at `vdd`, M1's gate-bulk capacitance lies from the input to ground and the common source sees gm + gmb of each device. Each result says whether each device lies in the tables and in the flicker fit's span of gm/ID, and a pair whose V_SB would fall outside the tables' 0 to 1.2 V is NaN, or refused with `strict=True`. `build/venv/bin/python -m pownoise.model --design design/tia.json` prints the parts of a design file. doc/model.rst gives the equations, the look-up, what the model leaves out and its checks.

`make check-model` compares the model with ngspice runs of the bare pair bench (pownoise/pair_bench.py): the pair, the NMOS mirror and a PMOS tail as kit transistors, the pair's bulks on their common source or, in the bench's second form, on `vdd`, the tail's gate held by a filtered diode-connected copy, an ideal unity buffer before R_F, and R_F noiseless, so that the amplifier's own noise is compared. The grid holds pair widths of 2, 3, 5, 8 and 12 um, four currents at each of the lengths 0.4, 1.0 and 4.0 um, and the mirror and tail sized per length, all inside the flicker fit's gm/ID span, four large pairs from 400/1 to 3000/4 um whose gate capacitance reaches over twice C_DUT, and six optima, the pairs at which the present model and the model before it held the substrate resistances are least noisy at 100, 300 and 700 uA a side, 70 points with the pair's bulk on its source. Ten points, one small pair per length, the large pairs and the present optima, are run again with the pair's well at `vdd`, and 16 points vary the mirror's own L (2 and 8 um) and gm/ID (3, 6, 10 and 25 1/V) at two pairs, one of them the optimum of `pownoise size`, with the well at `vdd`. Each point is compared at 50 kHz, 500 kHz and 5 MHz, and must lie within 2 dB unless the row pownoise:r1:model_vs_pair of signoff/pending lists it as `[miss W=2um L=0.4um I=1.6uA f=5MHz +2.31dB]`, `[miss W=400um L=1um I=54uA well=vdd f=5MHz +2.31dB]` with the well at `vdd`, or `[miss W=100um L=1um I=10uA mirror=8um/25 well=vdd f=5MHz -2.64dB]` at a mirror point. The run also fails when no point has a modelled flicker part 6 dB above its thermal part at 50 kHz. Every point with the bulk on the source lies within 0.25 dB, and every other point with the well at `vdd` within 0.20 dB. At 50 kHz the mirror points lie within 0.41 dB, and one mirror of 2377/8 um at gm/ID 25 1/V reads 2.64 dB low at 5 MHz, where its pole, which the model leaves out, lies. It is listed as a miss. The fault flicker_dropped, which removes the flicker term from model.py, makes it fail. doc/model.rst, section 7, gives the bench, the grid and the results.

## 8 OTA from a design point

pownoise/design.py derives the whole OTA from a design point, the pair's W, L and drain current, the mirror's L and gm/ID, and R_F, C_F, C_DUT and R_DUT. The cascodes, the tail, the two bias branches, R_B and the segments of R_F follow fixed rules, which the design file records with the point and the command line. The bias branches each carry a fifth of the tail current. `make first-cut` writes design/first_cut.json from the first cut's point with `pownoise design --pair-w 400 --pair-l 1 --pair-i 50 --mirror-l 4 --mirror-gm-id 5.9 ...`, and its sizes equal those of design/tia.json, which the layout reads. `pownoise design --design FILE` prints a design file's sizes and, at each of the seven locked corners, the predicted supply current, output swing, tail and cascode headroom, loop gain at 10 Hz, crossover, phase margin, transimpedance, bandwidth, systematic offset and 3 sigma mismatch offset, and the rules that a corner breaks. The figures come from the device tables, with rppd and cap_cmim at their own corners (pownoise/passives.py), the drain and source junctions from the kit's model cards (pownoise/junctions.py) and the kit's mismatch (pownoise/mismatch.py).

`make check-design` holds these predictions for design/first_cut.json against the first cut's signed-off figures in tests/fixtures/first_cut_signoff.csv, which `make first-cut-figures` collects from a sign-off run and the swing bench. It fails where the supply current or crossover misses by more than 10%, the phase margin by 5 degrees, the loop gain by 3 dB, a swing level by 0.1 V, the powerup error or the offset's mean by 0.5 mV, or the 3 sigma offset by 30%, unless the row pownoise:r2:design of signoff/pending lists it as `[miss crossover ff_low_cold +12.3%]`. On the sources of this commit every figure lies within its limit at every corner, the crossover 6 to 8% high for want of wiring capacitance. doc/design.rst gives the rules, the solve, each figure and the comparison.

## 9 Sizing

pownoise/optimize.py holds `pownoise size`, which sizes the amplifier for the least input-referred current noise at a chosen frequency: `pownoise size --cdut 10p --cfb 1.5p --rf 100k --freq 50k --idd 0.3m`, with `--min-bw` (200 kHz), `--min-pm` (50 degrees), `--min-loop-gain` (40 dB), `--rdut` and `--out` (design/tia.json). It searches the pair's W, L and current and the mirror's L and gm/ID over a fixed box, from 256 Sobol samples and SLSQP from the three quietest feasible ones, for the least amplifier noise of the model at tt. Every constraint holds at all seven locked corners from design.py's figures: the supply current within `--idd`, the transimpedance within 25% of `--rf`, the bandwidth, phase margin and DC loop gain at their least, a systematic offset of 2 mV or less, the tail headroom, the cascodes and the mirror in saturation and 1 Vpp of swing about `vref`, each with a margin for the rounding of the written design. A point outside the tables is infeasible. The command prints the design, each device's part of the noise, each constraint's worst figure and margin, and the least supply current within 0.5 dB of the optimum, and writes the design file with its command line. With `--rdut 1k` no design reaches 40 dB of loop gain, and the command says so and writes nothing. `pownoise size --pareto` sizes the request at budgets from 0.05 to 1.5 mA and plots the optimum against the budget. `make check-optimizer` holds both cases' optima against a dense grid of the model, where no feasible grid point may beat the optimiser by more than 0.1 dB. doc/sizing.rst gives the constraints, the search, both cases and the checks.

## 10 Open items

signoff/pending lists every sign-off item not yet met and every part of the tool not yet built, one row each with its reason. Rows under `tia:` are the items of `signoff`, and rows under `pownoise:` are the parts of the tool and the hand-over views. `signoff run` ends in SIGNOFF OPEN while everything that fails is on that list. CI (.ci/run) prints the list at the end of each run.

## 11 Repository

The following table gives the folders of the repository.

| Path | Contents |
|---|---|
| pownoise/ | the Python package |
| pownoise/layout/ | klayout.db primitives (hv MOS, taps, guard ring, via stacks, rppd, cap_cmim) and the cell generators |
| benches/ | ngspice decks of the sign-off benches |
| cells/ | xschem schematics of the five cells of the first cut, drawn with the kit's symbols, and the symbols of the four cells that others place |
| design/ | tia.json, the design file that the layout reads, which holds the first cut for now, and first_cut.json, the first cut written by `make first-cut` from its design point |
| rules/ | KLayout Python rule checks of the project |
| signoff/ | tia.toml, the locked tia.limits.toml and pending |
| tests/ | pytest tests |
| tests/cases/ | test inputs written here, including scripts that draw test GDS into pytest's tmp_path |
| tests/fixtures/ | test inputs taken from elsewhere |
| tests/faults/ | deliberate-bug patches that sign-off must catch |
| doc/ | design review, tables.md on the device tables, flicker_fit.md, the report of `make flicker`, model.rst on the noise model, design.rst on the OTA from a design point, sizing.rst on `pownoise size`, with their figures in doc/figures/, and tia_layout.png, the picture of the block that `make picture` writes |
| .ci/run | CI script, which installs, builds from source, runs `make test`, `make check-model`, `make check-design`, `make size-cases`, `make check-optimizer`, the own layout checks and `signoff run`, and prints signoff/pending |

GDS, extracted netlists, waveforms and logs are written under build/ and are never committed.
