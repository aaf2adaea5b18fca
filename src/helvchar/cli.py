# helvchar command line

import argparse
import json
import sys
from pathlib import Path

from . import cellview, extraction, figures, models, netlist
from .characterise import combinational
from .characterise import cell as cellchar
from .characterise import spice
from .corner import CornerError, load_corner
from .kit import KitError, library
from .liberty import abc, summary, writer


def _corner(path):
    corner = load_corner(path)
    if corner.extrapolated:
        print(f"helvchar: warning: corner {corner.name} is EXTRAPOLATED: {corner.temp:g} C lies outside "
              "-40 to 125 C", file=sys.stderr)
    return corner


def _cells(path):
    names = [line.split("#", 1)[0].strip() for line in Path(path).read_text().splitlines()]
    return [name for name in names if name]


def _missing_twins(count):
    return f"{count} missing {'twin' if count == 1 else 'twins'}"


def command_corner(args):
    corner = _corner(args.file)
    print(json.dumps({"name": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp,
                      "extrapolated": corner.extrapolated}))


def command_models(args):
    for mismatch in (False, True):
        path = models.write_include(args.process, mismatch, args.out)
        print(f"helvchar: wrote {path}")


def command_views(args):
    lib = library(args.library)
    cells = [lib.cell(name) for name in _cells(args.cells)]
    views = cellview.write_views(args.library, cells, args.out)
    missing = [view for view in views.values() if view["kind"] == "missing"]
    for view in missing:
        print(f"helvchar: {view['name']} missing twin: {view['reason']}")
    note = f"; {_missing_twins(len(missing))}" if missing else ""
    print(f"helvchar: wrote {len(views) - len(missing)} cell views of {lib.name} to {args.out}{note}")


def command_netlists(args):
    lib = library(args.library)
    cells = [lib.cell(name) for name in _cells(args.cells)]
    missing = [cell for cell in cells
               if cellview.load_view(Path(args.views) / f"{cell}.json").get("kind") == "missing"]
    record = extraction.build(args.library, args.config, cells, args.out, args.pending, missing=missing)
    entries = record["cells"]
    extracted = [cell for cell, entry in entries.items() if entry["source"] == "extracted"]
    print(f"helvchar: {lib.name}: {len(extracted)} cells as drawn (signoff extract) in {args.out}")
    for cell, entry in entries.items():
        if entry["source"] == "schematic":
            print(f"helvchar: {cell} on its schematic ({entry['kind']}): {entry['reason']}")
        elif entry["source"] == "missing":
            print(f"helvchar: {cell} missing twin: not extracted")


def _missing_record(args, corner, **extra):
    """Write and print the record of a listed cell that the kit lacks; None for a cell to simulate."""
    view = cellview.load_view(Path(args.views) / f"{args.cell}.json")
    if view.get("kind") != "missing":
        return None
    record = {"cell": args.cell, "library": args.library, "corner": corner.name, "missing": view["reason"],
              "written": False, "runs": 0, "seconds": 0, "wall_s": 0, **extra}
    cellchar.save(record, args.out)
    print(f"helvchar: {args.cell} at {corner.name}: missing twin, {view['reason']}; nothing simulated")
    return record


def command_reach(args):
    corner = _corner(args.corner)
    if _missing_record(args, corner, transition_s=None):
        return
    record = cellchar.reach(args.views, args.netlists, args.library, args.cell, corner, args.models, args.run)
    cellchar.save(record, args.out)
    print(f"helvchar: {args.cell} at {corner.name} reaches {record['transition_s'] * 1e9:.4g} ns "
          f"({record['runs']} ngspice runs, {record['seconds']} s of arc time, {record['wall_s']} s wall)")


def command_ceiling(args):
    records = [json.loads(Path(path).read_text()) for path in args.reach]
    if not records:
        raise SystemExit("helvchar: ceiling needs at least one reach file")

    # a missing twin was never simulated
    for record in records:
        if "missing" in record:
            print(f"helvchar: ceiling leaves out {record['cell']}, missing twin: {record['missing']}")
    records = [record for record in records if "missing" not in record]
    if not records:
        raise SystemExit("helvchar: error: ceiling: every reach file is of a missing twin")
    largest = max(records, key=lambda record: (record["transition_s"], record["cell"]))
    cellchar.save({"transition_s": largest["transition_s"], "cell": largest["cell"],
                   "cells": sorted(record["cell"] for record in records)}, args.out)
    print(f"helvchar: slew axis ceiling {largest['transition_s'] * 1e9:.4g} ns, from {largest['cell']}")


def command_characterise(args):
    corner = _corner(args.corner)
    if _missing_record(args, corner):
        Path(args.out).with_suffix(".lib").unlink(missing_ok=True)
        return
    ceiling = json.loads(Path(args.ceiling).read_text())["transition_s"]
    record = cellchar.characterise(args.views, args.netlists, args.library, args.cell, corner, args.models, args.run,
                                   ceiling)
    missed = [arc for arc in record["arcs"] if not arc["converged"]]
    record["written"] = not missed
    out = Path(args.out)
    cellchar.save(record, out)
    lib_path = out.with_suffix(".lib")
    if missed:
        lib_path.unlink(missing_ok=True)
        for arc in missed:
            worst = arc["worst"]
            print(f"helvchar: {args.cell} {arc['related_pin']}->{arc['pin']} at {corner.name} MISSED: "
                  f"{worst['table']} {worst['relative'] * 100:.1f}% "
                  f"({abs(worst['interpolated_s'] - worst['simulated_s']) * 1e12:.2f} ps) between points at "
                  f"{len(arc['index_1_s'])} by {len(arc['index_2_f'])}; not written")
    else:
        header = cellview.load_header(Path(args.views) / "header.json")
        view = cellview.load_view(Path(args.views) / f"{args.cell}.json")
        lib_name = f"{library(args.library).name}__{corner.name}"
        lib_path.write_text(writer.library_text(header, corner, lib_name, [(view, record)]))
    print(f"helvchar: {args.cell} at {corner.name}: {len(record['arcs'])} arcs, {record['runs']} ngspice runs, "
          f"{record['seconds']} s of arc time, {record['wall_s']} s wall")


def command_merge(args):
    corner = _corner(args.corner)
    lib = library(args.library)
    header = cellview.load_header(Path(args.views) / "header.json")
    cells, excluded, missing = [], [], []
    for name in _cells(args.cells):
        full = lib.cell(name)
        record = json.loads((Path(args.records) / f"{full}.json").read_text())
        view = cellview.load_view(Path(args.views) / f"{full}.json")
        if (view["kind"] == "missing") != ("missing" in record):
            raise SystemExit(f"helvchar: error: {full}: the view and the record disagree on whether the kit "
                             "has the cell; characterise it again")
        if "missing" in record:
            missing.append(f"{full} {summary.MISSING_TWIN} {record['missing']}")
        elif not record["written"]:
            excluded.append((full, record))
        else:
            cells.append((view, record))
    out = Path(args.out)
    out.write_text(writer.library_text(header, corner, f"{lib.name}__{corner.name}", cells))
    lines = []
    for full, record in excluded:
        for arc in record["arcs"]:
            if not arc["converged"]:
                worst = arc["worst"]
                lines.append(f"{full} {arc['related_pin']}->{arc['pin']}: {worst['table']} misses "
                             f"{worst['relative'] * 100:.1f}% between grid points")
    out.with_suffix(".excluded").write_text("".join(line + "\n" for line in lines + missing))
    note = f", {_missing_twins(len(missing))}" if missing else ""
    print(f"helvchar: wrote {out} with {len(cells)} cells; {len(excluded)} excluded{note}")
    for line in lines:
        print(f"helvchar: excluded {line}")
    for line in missing:
        print(f"helvchar: {line}")


def command_figures(args):
    if len(args.configs) != len(args.reports):
        raise SystemExit("helvchar: error: figures needs one sign-off configuration a report, in the same order")
    for path, config in zip(args.reports, args.configs):
        path = Path(path)
        if not path.is_file():
            raise SystemExit(f"helvchar: error: {path}: no sign-off report; run signoff first")
        report = json.loads(path.read_text())
        reported = report.get("figures") or {}
        medians = {key: value for key, value in reported.items() if key.startswith("kit_median_error_")}
        if not medians:
            raise SystemExit(f"helvchar: error: {path}: no kit_median_error figure; the reference check did not run")

        # the cells on their schematic make the plain group, the rest the extracted one
        plain = {cell.split("__")[-1] for cell in extraction.schematic_cells(config)}
        name = report.get("name")
        for key, value in sorted(medians.items()):
            print(f"helvchar: {name}: {key} = {value:.2f}")

            # break the figure down by cell and table, from the points sign-off compared
            corner = figures.corner_of(key)
            reference = path.parent / "models" / f"reference.{corner}.csv"
            kind = figures.kind_of(key)
            if kind == "constraints":
                print(f"helvchar: {name} {corner}: median error of the timing checks against the kit's, which "
                      "sign-off reports and does not judge")
                errors = figures.kit_errors(reference, constraints=True)
                groups = [("extracted", {cell for cell in errors if cell not in plain}),
                          ("plain", {cell for cell in errors if cell in plain})]
                for group, members in groups:
                    if members:
                        print(f"  {group} group:")
                        for line in figures.summary_lines({cell: errors[cell] for cell in members},
                                                          figures.CONSTRAINT_TYPES):
                            print(f"    {line}")
                print(f"helvchar: {name} {corner}: clock-to-Q against the kit's, at its third clock slew and its "
                      "third and fifth loads")
                for line in figures.clock_to_q_lines(figures.clock_to_q(reference)):
                    print(f"  {line}")
                continue
            errors = {cell: tables for cell, tables in figures.kit_errors(reference).items()
                      if (cell in plain) == (kind == "plain")}
            if not errors:
                raise figures.FiguresError(f"{reference}: no compared point of the {kind} group")
            print(f"helvchar: {name} {corner}: median error against the kit's tables, {kind} group "
                  f"({len(errors)} {'cell' if len(errors) == 1 else 'cells'})")
            for line in figures.summary_lines(errors):
                print(f"  {line}")


def command_compare(args):
    if len(args.labels) != len(args.references):
        raise SystemExit("helvchar: error: compare needs one label a reference file")
    print(f"<!-- generated by helvchar compare from {', '.join(args.references)} -->")
    for line in figures.comparison_lines(list(zip(args.labels, args.references))):
        print(line)


def command_summary(args):
    cells, excluded, missing = summary.summary(args.library)
    print(f"helvchar: {args.library} holds {len(cells)} cells")
    if args.netlists:
        entries = extraction.load(args.netlists)["cells"]
        on_schematic = [cell for cell in cells if entries.get(cell, {}).get("source") == "schematic"]
        unknown = [cell for cell in cells if cell not in entries]
        if unknown:
            raise SystemExit(f"helvchar: error: {args.netlists} does not name the netlist of {', '.join(unknown)}")
        print(f"helvchar: {len(cells) - len(on_schematic)} of them characterised as drawn (extracted)")
        for cell in on_schematic:
            print(f"helvchar: {cell} characterised on its schematic: {entries[cell]['reason']}")
    if excluded:
        print(f"helvchar: {len(excluded)} cells left out ({', '.join(excluded)}), "
              f"listed in {Path(args.library).with_suffix('.excluded')}")
    if missing:
        print(f"helvchar: {_missing_twins(len(missing))}: {', '.join(missing)}")


def command_abc(args):
    for path in args.libraries:
        cells = abc.read(path)
        print(f"helvchar: yosys-abc read {path}: {cells} cells")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="helvchar")
    commands = parser.add_subparsers(dest="command", required=True)

    sub = commands.add_parser("corner", help="check a corner file and print its name and flags")
    sub.add_argument("file")
    sub.set_defaults(handler=command_corner)

    sub = commands.add_parser("models", help="write the model includes of one process")
    sub.add_argument("--process", required=True)
    sub.add_argument("--out", required=True)
    sub.set_defaults(handler=command_models)

    sub = commands.add_parser("views", help="write the cell views from the kit's reference Liberty")
    sub.add_argument("library")
    sub.add_argument("--cells", required=True)
    sub.add_argument("--out", required=True)
    sub.set_defaults(handler=command_views)

    sub = commands.add_parser("netlists", help="extract the listed cells as drawn, or take their schematic")
    sub.add_argument("library")
    sub.add_argument("--config", required=True, help="the library's sign-off configuration")
    sub.add_argument("--cells", required=True)
    sub.add_argument("--views", required=True)
    sub.add_argument("--pending", required=True)
    sub.add_argument("--out", required=True)
    sub.set_defaults(handler=command_netlists)

    for name, function, help_text in (("reach", command_reach, "largest output transition of a cell"),
                                      ("characterise", command_characterise, "characterise a cell")):
        sub = commands.add_parser(name, help=help_text)
        sub.add_argument("library")
        sub.add_argument("corner")
        sub.add_argument("cell")
        sub.add_argument("--views", required=True)
        sub.add_argument("--netlists", required=True, help="folder of the netlist step")
        sub.add_argument("--models", required=True)
        sub.add_argument("--run", required=True)
        sub.add_argument("--out", required=True)
        if name == "characterise":
            sub.add_argument("--ceiling", required=True)
        sub.set_defaults(handler=function)

    sub = commands.add_parser("ceiling", help="largest reach over a corner's cells")
    sub.add_argument("reach", nargs="*")
    sub.add_argument("--out", required=True)
    sub.set_defaults(handler=command_ceiling)

    sub = commands.add_parser("merge", help="merge the cells of a corner into its library")
    sub.add_argument("library")
    sub.add_argument("corner")
    sub.add_argument("--cells", required=True)
    sub.add_argument("--views", required=True)
    sub.add_argument("--records", required=True)
    sub.add_argument("--out", required=True)
    sub.set_defaults(handler=command_merge)

    sub = commands.add_parser("figures", help="print the kit median figures of sign-off reports")
    sub.add_argument("reports", nargs="+")
    sub.add_argument("--configs", nargs="+", required=True, help="the sign-off configuration of each report")
    sub.set_defaults(handler=command_figures)

    sub = commands.add_parser("compare", help="print a Markdown table of the kit medians of two or more builds")
    sub.add_argument("references", nargs="+", help="sign-off's reference.CORNER.csv of each build")
    sub.add_argument("--labels", nargs="+", required=True)
    sub.set_defaults(handler=command_compare)

    sub = commands.add_parser("summary", help="print the cell count of a written library")
    sub.add_argument("library")
    sub.add_argument("--netlists", help="netlists.json of the library's netlist step")
    sub.set_defaults(handler=command_summary)

    sub = commands.add_parser("abc-read", help="read libraries with yosys-abc's read_lib")
    sub.add_argument("libraries", nargs="+")
    sub.set_defaults(handler=command_abc)

    args = parser.parse_args(argv)
    try:
        args.handler(args)
    except (CornerError, KitError, spice.SimulationError, writer.LibertyError,
            cellview.CellViewError, models.ModelError, netlist.NetlistError,
            combinational.CharacteriseError, abc.AbcError, figures.FiguresError,
            summary.SummaryError, extraction.ExtractionError) as error:
        print(f"helvchar: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
