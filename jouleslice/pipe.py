"""The command line of the pipe benches: write, figures, check and table."""

import argparse
import datetime
import os
import sys
from pathlib import Path

from jouleslice import cells as cell_table
from jouleslice import config as configuration
from jouleslice.pipecheck import check, check_report
from jouleslice.pipedeck import BENCHES, CONFIG, PipeError, decks
from jouleslice.pipefigures import figures, print_figures
from jouleslice.pipetable import RESULTS, results_table, run_commit


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jouleslice.pipe",
                                     description="Four-phase pipe benches of the XOR2 slices and of the kit's "
                                                 "sg13g2_xor2_1, and the figures they print.")
    commands = parser.add_subparsers(dest="command", required=True)
    write = commands.add_parser("write", help="write the bench decks")
    write.add_argument("--out", type=Path, default=BENCHES)
    write.add_argument("--config", type=Path, default=CONFIG)
    read = commands.add_parser("figures", help="print a bench's figures from its ngspice log")
    read.add_argument("bench")
    read.add_argument("--log", type=Path, help="default: run.log in $SIGNOFF_DIR")
    second = commands.add_parser("check", help="compare pipe_ecrl_xor2 and kit_xor2 at one point with second simulations")
    second.add_argument("--out", type=Path, default=Path("build/pipe"))
    second.add_argument("--netlists", type=Path, default=Path("build/extracted"))
    second.add_argument("--char", type=Path, default=Path("build/char"), help="folder of the data files")
    table = commands.add_parser("table", help="write the results table of a sign-off run")
    table.add_argument("--run", type=Path, default=Path("build/signoff/jouleslice"))
    table.add_argument("--out", type=Path, default=RESULTS)
    table.add_argument("--commit", help="the commit that the run judged, where it is not the working tree's")
    args = parser.parse_args(argv)
    try:
        if args.command == "table":
            report = args.run / "report.json"
            if not report.is_file():
                raise PipeError(f"no {report}")
            date = datetime.datetime.fromtimestamp(report.stat().st_mtime, datetime.timezone.utc).strftime("%Y-%m-%d")
            commit = args.commit or run_commit(args.out)
            args.out.write_text(results_table(args.run, commit, date))
            return 0
        if args.command == "write":
            args.out.mkdir(parents=True, exist_ok=True)
            for name, text in decks(args.config).items():
                (args.out / name).write_text(text)
            return 0
        if args.command == "check":
            rows = check(args.out, args.netlists, char=args.char)
            print(check_report(rows), end="")
            return 0 if all(row[-1] for compared in rows.values() for row in compared) else 1
        log = args.log
        if log is None:
            if not os.environ.get("SIGNOFF_DIR"):
                raise PipeError("give --log, or run as signoff's post with SIGNOFF_DIR set")
            log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
        if not log.is_file():
            raise PipeError(f"no log {log}")
        print_figures(figures(args.bench, log.read_text(errors="replace")))
        return 0
    except (PipeError, configuration.ConfigError, cell_table.CellTableError) as error:
        print(f"jouleslice.pipe: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
