#!/usr/bin/env python3
"""Write a make target's signoff sim output into a document under doc/, with the run that made it."""
import datetime
import pathlib
import subprocess
import sys


def main():
    if len(sys.argv) != 6:
        sys.exit("usage: record.py TITLE COMMAND LOG STATUS OUT")
    title, command, log, status, out = sys.argv[1:]
    root = pathlib.Path(__file__).resolve().parent.parent
    text = pathlib.Path(log).read_text()
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                           capture_output=True, text=True).stdout.strip()
    now = datetime.datetime.now(datetime.timezone.utc)
    verdict = "it exited 0" if status == "0" else f"it exited {status}, so a figure below may be missing or missed"
    lines = [f"# {title}", "",
             f"Run of {now:%Y-%m-%d %H:%M} UTC on commit {commit}{' with uncommitted changes' if dirty else ''}, "
             f"by `{command}`; {verdict}. The lines are signoff's own output, and its last line names the netlists.", "", "```"]
    lines += [line for line in text.splitlines() if line.strip()]
    lines += ["```", ""]
    pathlib.Path(out).write_text("\n".join(lines))


if __name__ == "__main__":
    main()
