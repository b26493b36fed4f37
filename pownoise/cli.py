# ----------------------------------------------------------------------------
# cli.py   Command line of pownoise
# ----------------------------------------------------------------------------

import argparse
import os
import shlex
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import (characterize, check_design, check_model, design, flicker, kit, model,
               optimize, pair_bench, passives, plots, spice, tables)


# ----------------------------------------------------------------------------
# characterize
# ----------------------------------------------------------------------------

def _characterize(args):
    defaults = characterize.Plan()
    plan = characterize.Plan(
        devices=tuple(args.device or defaults.devices),
        corners=tuple(args.corner or defaults.corners),
        vgs_step_v=args.vgs_step,
        max_sweep_points=args.max_sweep_points,
        max_noise_points=args.max_noise_points,
        max_runs=args.max_runs,
        kit_name=args.kit)
    plan.check()
    if args.workers < 1:
        raise characterize.CharacterizeError(f"--workers {args.workers} is below 1")
    print(f"characterize: {plan.runs()} ngspice runs on {args.workers} workers, "
          f"{len(plan.devices)} devices x {len(plan.corners)} corners")

    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=args.workers) as executor:
        results, notes = characterize.characterize(plan, args.work, executor=executor,
                                                   ngspice=args.ngspice)
    command = "pownoise " + " ".join(shlex.quote(word) for word in args.argv)
    for (device, corner), raw in results.items():
        arrays = tables.build(raw, device, corner, plan, command)
        target = tables.write(arrays, tables.path(device, corner, args.out))
        print(f"  {target}: {len(arrays['dc_l_um'])} lengths, "
              f"{len(arrays['noise_l_um'])} noise points")
    for note in notes:
        print(f"  note: {note}")
    print(f"characterize: {plan.runs()} runs in {time.monotonic() - start:.1f} s")


def _plot(args):
    defaults = characterize.Plan()
    written = plots.plot(args.device or defaults.devices, args.corner or defaults.corners,
                         args.tables, args.out)
    for target in written:
        print(f"  {target}")


# ----------------------------------------------------------------------------
# Parser
# ----------------------------------------------------------------------------

def parser():
    plan = characterize.Plan()
    top = argparse.ArgumentParser(
        prog="pownoise",
        description="Noise-optimal sizing of a resistive TIA input stage on IHP SG13G2.")
    commands = top.add_subparsers(dest="command", required=True, metavar="COMMAND")

    sweep = commands.add_parser(
        "characterize", help="sweep single hv MOS devices and write the device tables",
        description=(
            "Sweep sg13_hv_nmos and sg13_hv_pmos alone at each MOS corner, V_SB and length "
            f"(W = {plan.w_um:g} um, lengths from the kit's minimum to "
            f"{max(plan.lengths_um):g} um). V_SB, the reverse bias of the bulk against the "
            f"source, is {', '.join(f'{v:g}' for v in plan.vsb_v)} V for "
            f"{' and '.join(plan.vsb_devices)}"
            f"{'' if set(plan.vsb_devices) >= set(plan.devices) else ' and 0 for the other'}"
            ". A DC run per V_SB "
            "and length sweeps |V_GS| from 0 to "
            f"{plan.vgs_stop_v:g} V at |V_DS| = "
            f"{', '.join(f'{v:g}' for v in plan.vds_v)} V and saves I_D, gm, gds, C_GG, "
            "C_GS and C_GD. A noise run per V_SB and length then biases the device at gm/ID = "
            f"{plan.gm_id_targets[0]:g} to {plan.gm_id_targets[-1]:g} 1/V "
            f"(|V_DS| = {plan.noise_vds_v:g} V) and runs .noise from "
            f"{plan.freq_start_hz:g} Hz to {plan.freq_stop_hz:g} Hz. Each device and "
            "corner is written to OUT/{device}_{corner}.npz. Every limit is a count; "
            "a plan that passes one is refused before any run."))
    sweep.add_argument("--device", action="append", choices=list(kit.DEVICES),
                       help="device to sweep; repeat for more (default: both)")
    sweep.add_argument("--corner", action="append", metavar="CORNER",
                       help=f"MOS corner to sweep, one of {', '.join(kit.CORNERS)}; "
                            "repeat for more (default: all five)")
    sweep.add_argument("--out", default=str(tables.TABLES),
                       help="folder of the .npz tables (default: %(default)s)")
    sweep.add_argument("--work", default="build/characterize",
                       help="folder of the ngspice run folders, one for each run "
                            "(default: %(default)s)")
    sweep.add_argument("--workers", type=int, default=os.cpu_count() or 1,
                       help="ngspice runs at once (default: the machine's cores, "
                            "%(default)s)")
    sweep.add_argument("--vgs-step", type=float, default=plan.vgs_step_v, metavar="V",
                       help="step of the V_GS sweep in V (default: %(default)s)")
    sweep.add_argument("--max-sweep-points", type=int, default=plan.max_sweep_points,
                       metavar="N", help="most V_GS x V_DS points of one DC run "
                                         "(default: %(default)s)")
    sweep.add_argument("--max-noise-points", type=int, default=plan.max_noise_points,
                       metavar="N", help="most bias points x frequencies of one noise "
                                         "run (default: %(default)s)")
    sweep.add_argument("--max-runs", type=int, default=plan.max_runs, metavar="N",
                       help="most ngspice runs in all (default: %(default)s)")
    sweep.add_argument("--ngspice", default="ngspice",
                       help="ngspice executable (default: %(default)s)")
    sweep.add_argument("--kit", default=kit.NAME,
                       help="process kit; only %(default)s is known")
    sweep.set_defaults(run=_characterize)

    draw = commands.add_parser(
        "plot", help="draw the device tables as PNG figures",
        description=("Draw gm/ID against the inversion coefficient and I_D/W against "
                     "gm/ID, one curve per length, for each device and corner, into "
                     "OUT/{device}_{corner}.png."))
    draw.add_argument("--device", action="append", choices=list(kit.DEVICES),
                      help="device to draw; repeat for more (default: both)")
    draw.add_argument("--corner", action="append", metavar="CORNER",
                      help="MOS corner to draw; repeat for more (default: all five)")
    draw.add_argument("--tables", default=str(tables.TABLES),
                      help="folder of the .npz tables (default: %(default)s)")
    draw.add_argument("--out", default="build/plots",
                      help="folder of the figures (default: %(default)s)")
    draw.set_defaults(run=_plot)

    fit = commands.add_parser(
        "flicker", help="fit KF, AF and EF of equation 5.16 to the .noise tables",
        description=("Fit KF, AF and EF to the gate-referred flicker part of the tables "
                     "of both devices at every MOS corner, write the coefficients, the "
                     "report and the plots, and fail when a fit is more than "
                     f"{flicker.LIMIT_DB:g} dB off at the held-out length of "
                     f"{flicker.HELD_OUT_L_UM:g} um."))
    flicker.add_arguments(fit)
    fit.set_defaults(run=flicker.run)

    check = commands.add_parser(
        "check-model", help="compare the noise model with the bare pair bench",
        description=(
            "Run the bare pair bench in ngspice over a fixed grid at "
            f"{check_model.CORNER} and compare its input-referred amplifier noise, R_F "
            "noiseless, with the noise model's at "
            + ", ".join(label for _, _, label in check_model.FREQUENCIES)
            + f". Fail when a point is more than {check_model.LIMIT_DB:g} dB off and "
            f"is not listed as a miss in the row {check_model.PENDING_KEY} of the "
            "pending list, when a listed miss is garbled, and when no grid point has a "
            f"modelled flicker part {check_model.FLICKER_MARGIN_DB:g} dB above its "
            "thermal part at 50 kHz."))
    check_model.add_arguments(check)
    check.set_defaults(run=check_model.run)

    figure = commands.add_parser(
        "model-figure", help="draw the model against the pair bench at three grid points",
        description=(
            "Run the pair bench's sweep from 10 Hz to 10 MHz at the grid's most "
            "flicker-bound point, its point nearest an even split and its most "
            "thermal-bound point, and draw the bench's amplifier noise with the model's."))
    check_model.add_arguments(figure)
    figure.add_argument("--out", type=Path, default=check_model.FIGURE,
                        help="PNG to write (default: %(default)s)")
    figure.set_defaults(run=check_model.draw)

    derive = commands.add_parser(
        "design", help="derive the whole OTA from a design point and predict its figures",
        description=(
            "With a design point (--pair-w, --pair-l, --pair-i, --mirror-l, --mirror-gm-id "
            "and the passives), derive the cascodes, tail, bias branches, R_B, R_F and C_F "
            "by the fixed rules and write the design file to --out. With --design, read a "
            "design file. Either way, print the sizes and the predicted supply current, "
            "output swing, tail headroom, loop gain at 10 Hz, crossover, phase margin, "
            "transimpedance, bandwidth, systematic offset and 3 sigma mismatch offset "
            "at every locked corner."))
    design.add_arguments(derive)
    derive.set_defaults(run=design.run)

    held = commands.add_parser(
        "check-design", help="hold design.py's predictions against signed-off figures",
        description=(
            "Predict the figures of a signed-off design at the corners of a file of its "
            "signed-off figures and fail where one misses its limit (supply and "
            "crossover 10%%, phase margin 5 degrees, loop gain 3 dB, swing levels 0.1 V, "
            "powerup error 0.5 mV, 3 sigma offset 30%%) unless the row "
            f"{check_design.PENDING_KEY} of the pending list names it."))
    check_design.add_arguments(held)
    held.set_defaults(run=check_design.run)

    sizing = commands.add_parser(
        "size", help="size the amplifier for the least noise at a frequency",
        description=(
            "Minimise the noise model's amplifier noise at --freq over the pair's W, L and "
            "current and the mirror's L and gm/ID, from quasi-random samples of the box "
            "and SLSQP from the quietest few, under design.py's figures at every locked "
            "corner: the supply current within --idd, the transimpedance within 25%% of "
            "--rf, the bandwidth, phase margin and DC loop gain at their least, a "
            "systematic offset of 2 mV or less, the tail headroom, the cascodes in "
            "saturation and 1 Vpp of swing about vref. Write the design point, its sizes, "
            "its predicted figures and each constraint's margin to --out."))
    optimize.add_arguments(sizing)
    sizing.set_defaults(run=optimize.run)

    grid = commands.add_parser(
        "check-optimizer", help="hold the optimiser's point against a dense model grid",
        description=(
            "Read the noise model at every point of a regular grid of the optimiser's five "
            "variables over its whole box, and judge every grid point quieter than the "
            "optimiser's point of a design file by more than 0.1 dB against the same "
            "constraints at every corner. Fail when one of them meets them all."))
    optimize.add_check_arguments(grid)
    grid.set_defaults(run=optimize.check)
    return top


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    args = parser().parse_args(argv)
    args.argv = argv
    try:
        return args.run(args) or 0
    except (characterize.CharacterizeError, tables.TableError, spice.SpiceError,
            kit.KitError, flicker.FlickerError, model.ModelError,
            check_model.CheckError, pair_bench.BenchError, design.DesignError,
            check_design.CheckError, passives.PassiveError, optimize.SizeError) as error:
        print(f"pownoise {args.command}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
