"""Run one of the whole-circuit decks (trim, function, sleep) at signoff's corner and sample, and print its figures.
The decks run as commands rather than as signoff's deck benches so that a transient that fails under KLU runs again
under Sparse (see lnasim), since a deck bench has no second try."""

import os
import re
import subprocess
import sys

from benches import lnasim

POSTS = {"trim": "benches/trim_post.py", "sleep": "benches/sleep_post.py"}
FIGURE = re.compile(r"\s*([A-Za-z_]\w*) = ([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*")


def body(name, replaced=None):
    """The deck without its title line and .end, with each $ROOT include inlined as lnasim reads the project's files,
    or, for a path in replaced, as the text given there."""
    replaced = replaced or {}
    text = (lnasim.ROOT / "benches" / f"{name}.sp").read_text().split("\n", 1)[1]
    if missing := [path for path in replaced if f".include $ROOT/{path}\n" not in text]:
        raise SystemExit(f"benches/{name}.sp no longer includes {', '.join(missing)}")
    text = re.sub(r"(?m)^\.include \$ROOT/(\S+)\s*$",
                  lambda match: replaced.get(match[1]) or lnasim.project_text(match[1]), text)
    if "$ROOT" in text:
        raise SystemExit(f"benches/{name}.sp names $ROOT outside an include")
    return re.sub(r"(?m)^\.end\s*\Z", "", text.rstrip()).rstrip()


def main(name):
    log = lnasim.simulate("run", body(name))
    # the post scripts read run.log, whichever solver's run gave it
    (lnasim.run_folder() / "run.log").write_text(log)
    figures = [match for match in map(FIGURE.fullmatch, log.splitlines()) if match]
    if not figures and name not in POSTS:
        raise SystemExit(f"the {name} deck printed no figure")
    for match in figures:
        print(f"{match[1]} = {match[2]}")
    if name in POSTS:
        sys.stdout.flush()
        done = subprocess.run([sys.executable, POSTS[name]], cwd=lnasim.ROOT, env=os.environ | {"PYTHONPATH": str(lnasim.ROOT)})
        if done.returncode != 0:
            raise SystemExit(f"{POSTS[name]} failed")


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in ("trim", "function", "sleep"):
        raise SystemExit("usage: python -m benches.deck trim|function|sleep")
    main(sys.argv[1])
