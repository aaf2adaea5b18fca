# helvchar command line

import argparse
import json
import sys
from pathlib import Path

from . import cellview, exclusions, extraction, figures, logic, models, netlist
from .characterise import combinational
from .characterise import cell as cellchar
from .characterise import grid, spice
from .corner import CornerError, load_corner
from .kit import KitError, library
from .liberty import abc, summary, writer
from .vddmin import command as vddmin_command
from .vddmin import judge, search, stimulus

# A cell that fails or is refused at a step leaves its record beside the step's target, under this
# suffix, and no target: make then runs the step again on the next build, so the cell is tried again.
FAILED = ".failed"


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
    refused = [view for view in views.values() if view["kind"] == "refused"]
    for view in missing:
        print(f"helvchar: {view['name']} missing twin: {view['reason']}")
    for view in refused:
        print(f"helvchar: {view['name']} refused: {view['reason']}", file=sys.stderr)
    note = f"; {_missing_twins(len(missing))}" if missing else ""
    note += f"; {len(refused)} refused" if refused else ""
    print(f"helvchar: {len(views) - len(missing) - len(refused)} cell views of {lib.name} in {args.out}{note}")


def command_netlists(args):
    lib = library(args.library)
    cells = [lib.cell(name) for name in _cells(args.cells)]
    kinds = {cell: cellview.load_view(Path(args.views) / f"{cell}.json")["kind"] for cell in cells}
    record = extraction.build(args.library, args.config, cells, args.out, args.pending,
                              missing=[cell for cell in cells if kinds[cell] == "missing"],
                              refused=[cell for cell in cells if kinds[cell] == "refused"])
    entries = record["cells"]
    extracted = [cell for cell, entry in entries.items() if entry["source"] == "extracted"]
    print(f"helvchar: {lib.name}: {len(extracted)} cells as drawn (signoff extract) in {args.out}")
    for cell, entry in entries.items():
        if entry["source"] == "schematic":
            print(f"helvchar: {cell} on its schematic ({entry['kind']}): {entry['reason']}")
        elif entry["source"] in ("missing", "refused"):
            print(f"helvchar: {cell} {'missing twin' if entry['source'] == 'missing' else 'refused'}: "
                  "not extracted")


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


def _message(error):
    """An error as one line; one that helvchar does not raise itself names its type."""
    text = " ".join(str(error).split()) or "no message"
    own = (CellFailure, CornerError, KitError, spice.SimulationError, writer.LibertyError, cellview.CellViewError,
           models.ModelError, netlist.NetlistError, combinational.CharacteriseError, grid.GridError,
           logic.LogicError, extraction.ExtractionError)
    return text if isinstance(error, own) else f"{type(error).__name__}: {text}"


class CellFailure(RuntimeError):
    """A step of one cell that can't go on, with whether the cell is of a kind that is not built."""

    def __init__(self, message, refused=False):
        super().__init__(message)
        self.refused = refused


def _failure_record(args, corner, step, error, **extra):
    """Write the record of a cell that was refused or failed at a step in place of the step's target."""
    refused = isinstance(error, combinational.Refused) or getattr(error, "refused", False)
    record = {"cell": args.cell, "library": args.library, "corner": corner.name, "step": step,
              "refused": refused, "failed": _message(error), "written": False, "runs": 0, "seconds": 0,
              "wall_s": 0, **extra}
    cellchar.save(record, Path(args.out).with_suffix(FAILED))
    kind = exclusions.REFUSED if refused else exclusions.FAILED
    print(f"helvchar: {args.cell} at {corner.name} {kind} at {step}: {record['failed']}; the cell is left out, "
          "and the next build tries it again", file=sys.stderr)
    return record


def _clear(out):
    """Remove a step's target and failure record before the step runs."""
    out = Path(out)
    for path in (out, out.with_suffix(FAILED), out.with_suffix(".lib")):
        path.unlink(missing_ok=True)


def _record(path, what):
    """A step's record, or the failure record that stands in its place."""
    path = Path(path)
    if path.is_file():
        return _read_json(path, what)
    if path.with_suffix(FAILED).is_file():
        return _read_json(path.with_suffix(FAILED), what)
    raise SystemExit(f"helvchar: error: {path}: no {what}, and no failure record {path.with_suffix(FAILED).name}")


def _refused_view(args):
    view = cellview.load_view(Path(args.views) / f"{args.cell}.json")
    if view["kind"] == "refused":
        raise CellFailure(view["reason"], refused=True)


def command_reach(args):
    corner = _corner(args.corner)
    _clear(args.out)
    if _missing_record(args, corner, transition_s=None):
        return
    try:
        _refused_view(args)
        record = cellchar.reach(args.views, args.netlists, args.library, args.cell, corner, args.models, args.run)
    except Exception as error:
        _failure_record(args, corner, "reach", error, transition_s=None)
        return
    cellchar.save(record, args.out)
    print(f"helvchar: {args.cell} at {corner.name} reaches {record['transition_s'] * 1e9:.4g} ns "
          f"({record['runs']} ngspice runs, {record['seconds']} s of arc time, {record['wall_s']} s wall)")


def _read_json(path, what):
    try:
        return json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise SystemExit(f"helvchar: error: {path}: no {what}") from None
    except json.JSONDecodeError as error:
        raise SystemExit(f"helvchar: error: {path}: {what} is not JSON: {error}") from None


def command_ceiling(args):
    records = [_record(path, "reach record") for path in args.reach]
    if not records:
        raise SystemExit("helvchar: ceiling needs at least one reach file")

    # a missing twin was never simulated, and a cell whose reach failed has no figure
    for record in records:
        if "missing" in record:
            print(f"helvchar: ceiling leaves out {record['cell']}, missing twin: {record['missing']}")
        elif "failed" in record:
            print(f"helvchar: ceiling leaves out {record['cell']}, whose reach did not run: {record['failed']}")
    records = [record for record in records if "missing" not in record and "failed" not in record]
    if not records:
        raise SystemExit("helvchar: error: ceiling: no cell of the list has a reach")
    largest = max(records, key=lambda record: (record["transition_s"], record["cell"]))

    # the file holds the value alone and keeps its date while the value holds, so that a cell added below
    # the ceiling does not rebuild the corner
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    changed = cellview.write_text(out, json.dumps({"transition_s": largest["transition_s"]}, indent=1) + "\n")
    print(f"helvchar: slew axis ceiling {largest['transition_s'] * 1e9:.4g} ns, from {largest['cell']}"
          + ("" if changed else "; unchanged, so no cell is rebuilt for it"))


def command_characterise(args):
    corner = _corner(args.corner)
    _clear(args.out)
    if _missing_record(args, corner):
        return

    # a cell whose reach failed is not simulated again here
    reach = _record(args.reach, "reach record")
    if "failed" in reach:
        _failure_record(args, corner, reach["step"], CellFailure(reach["failed"], reach["refused"]))
        return
    ceiling = _read_json(args.ceiling, "ceiling")["transition_s"]

    # the cell's own Liberty is written here, so that a record the writer can't take fails this cell alone
    text = None
    try:
        record = cellchar.characterise(args.views, args.netlists, args.library, args.cell, corner, args.models,
                                       args.run, ceiling)
        missed = [arc for arc in record["arcs"] if not arc["converged"]]
        record["written"] = not missed
        if not missed:
            header = cellview.load_header(Path(args.views) / "header.json")
            view = cellview.load_view(Path(args.views) / f"{args.cell}.json")
            text = writer.library_text(header, corner, f"{library(args.library).name}__{corner.name}",
                                       [(view, record)])
    except Exception as error:
        _failure_record(args, corner, "characterise", error)
        return
    out = Path(args.out)
    cellchar.save(record, out)
    for arc in missed:
        print(f"helvchar: {args.cell} at {corner.name} MISSED: {_miss(arc)}; not written")
    if text is not None:
        out.with_suffix(".lib").write_text(text)
    print(f"helvchar: {args.cell} at {corner.name}: {len(record['arcs'])} arcs, {record['runs']} ngspice runs, "
          f"{record['seconds']} s of arc time, {record['wall_s']} s wall")


def _miss(arc):
    worst = arc["worst"]
    return (f"{arc['related_pin']}->{arc['pin']} {worst['table']} misses {worst['relative'] * 100:.1f}% "
            f"({abs(worst['interpolated_s'] - worst['simulated_s']) * 1e12:.2f} ps) between grid points at "
            f"{len(arc['index_1_s'])} by {len(arc['index_2_f'])}")


def command_merge(args):
    corner = _corner(args.corner)
    lib = library(args.library)
    header = cellview.load_header(Path(args.views) / "header.json")
    ceiling = _read_json(args.ceiling, "ceiling")["transition_s"]
    cells, lines = [], []
    for name in _cells(args.cells):
        full = lib.cell(name)
        record = _record(Path(args.records) / f"{full}.json", "cell record")
        view = cellview.load_view(Path(args.views) / f"{full}.json")
        if (view["kind"] == "missing") != ("missing" in record):
            raise SystemExit(f"helvchar: error: {full}: the view and the record disagree on whether the kit "
                             "has the cell; characterise it again")

        # one line a cell left out, or an arc that missed
        if "missing" in record:
            lines.append(exclusions.line(full, exclusions.MISSING_TWIN, record["missing"]))
        elif "failed" in record:
            kind = exclusions.REFUSED if record["refused"] else exclusions.FAILED
            lines.append(exclusions.line(full, kind, f"at {record['step']}: {record['failed']}"))
        elif record.get("ceiling_s") != ceiling:
            raise SystemExit(f"helvchar: error: {full}: its record was made with a slew ceiling of "
                             f"{record.get('ceiling_s')} s, the corner's is {ceiling} s; characterise it again")
        elif not record["written"]:
            lines += [exclusions.line(full, exclusions.TABLE_MISS, _miss(arc))
                      for arc in record["arcs"] if not arc["converged"]]
        else:
            cells.append((view, record))
    if not cells:
        raise SystemExit(f"helvchar: error: no cell of {args.cells} was built at {corner.name}: "
                         + "; ".join(lines))

    # the library and its list are written whatever was left out; the final check judges the list
    out = Path(args.out)
    out.write_text(writer.library_text(header, corner, f"{lib.name}__{corner.name}", cells))
    out.with_suffix(".excluded").write_text("".join(line + "\n" for line in lines))
    left_out = sorted({line.split(" ", 1)[0] for line in lines})
    print(f"helvchar: wrote {out} with {len(cells)} cells; {len(left_out)} left out")
    for line in lines:
        print(f"helvchar: left out {line}")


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
            sub.add_argument("--reach", required=True, help="the cell's reach record")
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
    sub.add_argument("--ceiling", required=True)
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

    vddmin_command.add_commands(commands)

    args = parser.parse_args(argv)
    try:
        args.handler(args)
    except (CornerError, KitError, spice.SimulationError, writer.LibertyError,
            cellview.CellViewError, models.ModelError, netlist.NetlistError,
            combinational.CharacteriseError, abc.AbcError, figures.FiguresError, grid.GridError,
            logic.LogicError, summary.SummaryError, extraction.ExtractionError,
            exclusions.ExclusionError, judge.JudgeError, search.SearchError, stimulus.StimulusError,
            *vddmin_command.ERRORS) as error:
        print(f"helvchar: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
