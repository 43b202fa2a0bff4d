"""python3 -m budget run | table | ki-study"""

import argparse
import sys
import time
from pathlib import Path

from budget import measure, pairs, table, terms, variants
from budget.values import BudgetInputError, read_values, write_values

ROOT = Path(__file__).resolve().parent.parent
NETLISTS = ROOT / "build" / "netlist"
PRODUCT_CONFIG = "signoff/lizard_vref.toml"


def measure_sigmas(out, point, seeds):
    results = pairs.run_pairs(out / "pairs", range(1, seeds + 1), pairs.operating_currents(point))
    sigmas = pairs.pair_sigmas(results)
    write_values(out / "sigmas.txt", sigmas, [
        f"written by python3 -m budget run: pair benches of benches/pairs, seeds 1 to {seeds}, 27 C, mismatch libraries",
        "sigma over seeds of each pair difference (V for _dvbe and _dvg, relative for _rel); mean for _ohm",
    ])
    return sigmas


def command_run(args):
    out = Path(args.out)
    started = time.monotonic()
    netlists = variants.Netlists.read(NETLISTS)

    point = measure.sensitivities(netlists, out / "sensitivity")
    write_values(out / "sensitivities.txt", point, [
        "written by python3 -m budget run: operating point at tt and dVREF of each offset (V/V) or current"
        " (V per unit relative error), central differences on the schematics"])
    sigmas = measure_sigmas(out, point, args.seeds)
    process = measure.process(netlists, out / "process")
    write_values(out / "process.txt", process, [
        "written by python3 -m budget run: VREF (mV) at codes 0, 32 and 63, 3.3 V, 27 C, nominal devices"])

    monte_carlo = measure.run_monte_carlo(PRODUCT_CONFIG, out / "monte_carlo", args.samples)
    write_values(out / "monte_carlo.txt", monte_carlo, [
        f"written by python3 -m budget run: {PRODUCT_CONFIG} vref at tt over {args.samples} seeds (mV)"])

    shares = None
    if not args.no_shares:
        shares = measure.shares(netlists, out / "shares", list(variants.GROUPS), args.samples)
        write_values(out / "shares.txt", shares, [
            f"written by python3 -m budget run: VREF sigma and mean (mV) over {args.samples} seeds, one group's mismatch"])

    text, rows = table.compose(sigmas, point, process, monte_carlo, shares, args.seeds, args.samples)
    text += f"\nRun: python3 -m budget run, {time.monotonic() - started:.0f} s.\n"
    write_outputs(out, text, rows)
    return 0


def write_outputs(out, text, rows, stem="budget"):
    out.mkdir(parents=True, exist_ok=True)
    (out / f"{stem}.txt").write_text(text)
    (out / f"{stem}.csv").write_text(table.csv_text(rows))
    print(text, end="")


def command_table(args):
    sigmas = read_values(args.sigmas, terms.SIGMA_NAMES, positive=True)
    point = read_values(args.sensitivities, terms.POINT_NAMES)
    process = read_values(args.process)
    monte_carlo = read_values(args.monte_carlo, ("mean_mv", "sigma_mv"))
    shares = read_values(args.shares, positive=True) if args.shares else None
    text, rows = table.compose(sigmas, point, process, monte_carlo, shares, args.seeds, args.samples)
    text += f"\nComposed by python3 -m budget table from {args.sigmas} and the run's other files.\n"
    if args.write:
        write_outputs(Path(args.write), text, rows)
    else:
        print(text, end="")
    return 0


def command_ki_study(args):
    from budget import ki_study
    return ki_study.run(Path(args.out), args.samples, args.seeds)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m budget", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    run = commands.add_parser("run", help="pair benches, sensitivities, corners, Monte Carlo, shares, table")
    run.add_argument("--out", default=str(ROOT / "build" / "budget"))
    run.add_argument("--seeds", type=int, default=200, help="pair-bench seeds")
    run.add_argument("--samples", type=int, default=40, help="Monte Carlo seeds")
    run.add_argument("--no-shares", action="store_true", help="leave out the measured shares")
    run.set_defaults(function=command_run)

    compose = commands.add_parser("table", help="the table from the files of an earlier run")
    compose.add_argument("--sigmas", required=True)
    compose.add_argument("--sensitivities", required=True)
    compose.add_argument("--process", required=True)
    compose.add_argument("--monte-carlo", required=True)
    compose.add_argument("--shares")
    compose.add_argument("--seeds", type=int, default=200)
    compose.add_argument("--samples", type=int, default=40)
    compose.add_argument("--write", help="folder for budget.txt and budget.csv")
    compose.set_defaults(function=command_table)

    study = commands.add_parser("ki-study", help="budget, Monte Carlo and noise at K_I = 0.125, 0.25 and 0.5")
    study.add_argument("--out", default=str(ROOT / "build" / "budget"))
    study.add_argument("--seeds", type=int, default=200)
    study.add_argument("--samples", type=int, default=40)
    study.set_defaults(function=command_ki_study)

    args = parser.parse_args(argv)
    try:
        return args.function(args)
    except BudgetInputError as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
