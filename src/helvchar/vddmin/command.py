# VDDmin commands

import dataclasses
from pathlib import Path

from .. import cellview
from ..characterise.combinational import Thresholds
from ..corner import load_corner
from . import bench, delays, samples


def seed_range(text):
    """Seeds as FIRST-LAST."""
    try:
        first, last = (int(part) for part in text.split("-"))
    except ValueError:
        raise bench.BenchError(f"seeds '{text}' are not FIRST-LAST") from None
    if first < 1 or last < first:
        raise bench.BenchError(f"seeds '{text}' are not a rising range of positive numbers")
    return list(range(first, last + 1))


def group_supplies(corner_files, process, temp):
    corners = [load_corner(path) for path in corner_files]
    return delays.supplies_of(corners, process, temp)


def thresholds(views):
    header = cellview.load_header(Path(views) / "header.json")
    flat = {**header["thresholds"], "slew_derate_from_library": header["slew_derate_from_library"]}
    return dataclasses.asdict(Thresholds.from_header(flat))


def command_fo4(args):
    full = f"sky130_fd_sc_{args.library}__{bench.INVERTER}"
    inverter_view = cellview.load_view(Path(args.views) / f"{full}.json")
    run = Path(args.run)
    written = bench.netlist.write_run_netlist(Path(args.netlists) / f"{full}.spice", full,
                                              run / f"{full}.nom.spice")
    ports = bench.subckt_ports(written.read_text(), full)
    models = Path(args.models).resolve() / f"{args.process}.spice"
    table = bench.measure_fo4((inverter_view, ports, written.resolve(), models, args.temp, args.process), run)
    table.generated_by = (f"helvchar fo4 {args.library} --process {args.process} --temp {args.temp:g}, "
                          f"commit {samples.commit()}")
    table.write(args.out)
    print(f"helvchar: FO4 of {full} at {args.process}, {args.temp:g} C from {table.supplies[0]:.3f} to "
          f"{table.supplies[-1]:.3f} V: {table.delays[-1] * 1e12:.1f} ps to {table.delays[0] * 1e6:.1f} us; "
          f"wrote {args.out}")


def command_vddmin(args):
    study = samples.Study(args.library, args.cell, args.process, args.temp, Path(args.views),
                          Path(args.netlists), Path(args.models).resolve(), Path(args.fo4),
                          Path(args.run).resolve(), group_supplies(args.corners, args.process, args.temp),
                          thresholds=thresholds(args.views))
    rows, record = samples.run_study(study, seed_range(args.seeds), args.out, jobs=args.jobs)
    censored = sum(1 for row in rows if row["censored"])
    values = sorted(float(row["vdda_v"]) for row in rows)
    print(f"helvchar: {args.library} {args.cell}: {len(rows)} samples, nominal VDDa {record['nominal_vdda_v']:.4f} V, "
          f"median {values[len(values) // 2]:.4f} V, {censored} censored, "
          f"{record['seconds'] / max(len(rows), 1):.2f} s a sample; wrote {args.out}")


def add_commands(commands):
    sub = commands.add_parser("fo4", help="nominal FO4 delay of a library's inverter against supply")
    sub.add_argument("library")
    sub.add_argument("--process", required=True)
    sub.add_argument("--temp", type=float, required=True)
    sub.add_argument("--views", required=True)
    sub.add_argument("--netlists", required=True)
    sub.add_argument("--models", required=True, help="folder of the model includes")
    sub.add_argument("--run", required=True)
    sub.add_argument("--out", required=True)
    sub.set_defaults(handler=command_fo4)

    sub = commands.add_parser("vddmin", help="VDDmin samples of one cell at one process and temperature")
    sub.add_argument("library")
    sub.add_argument("cell")
    sub.add_argument("--process", required=True)
    sub.add_argument("--temp", type=float, required=True)
    sub.add_argument("--corners", nargs="+", required=True, help="corner files; those of this process and "
                     "temperature give the delays' supplies and the top of the search")
    sub.add_argument("--views", required=True)
    sub.add_argument("--netlists", required=True)
    sub.add_argument("--models", required=True, help="folder of the model includes")
    sub.add_argument("--fo4", required=True)
    sub.add_argument("--seeds", required=True, help="FIRST-LAST")
    sub.add_argument("--jobs", type=int, default=1)
    sub.add_argument("--run", required=True)
    sub.add_argument("--out", required=True)
    sub.set_defaults(handler=command_vddmin)


ERRORS = (bench.BenchError, delays.DelayError, samples.StudyError)
