"""Every wide-metal case of tests/cases/rules.toml through the kit's KLayout deck and through the
project's rule script, each answer printed side by side.

python tests/kit_answers.py FOLDER

The kit's deck takes a few seconds a case, so this is a recorded run (make rules-kit), not a test.
A case's kit key, where it has one, is the deck's answer as installed when it differs from the rule.
Exits 1 when an answer differs from the case's, 2 when a run fails.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

from rule_cases import CASES, base, shape, wide, write

ROOT = Path(__file__).resolve().parent.parent
DECK = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/drc/ihp-sg13g2.drc"


def cases():
    """(name, rule, rectangles, broken by the rule, the deck's answer as installed)."""
    found = []
    for rule in CASES["wide"]:
        for offset, state in ((-0.01, True), (0.0, False)):
            rects, _ = wide(rule, offset)
            found.append((f"{rule['rule']}_{'inside' if state else 'outside'}", rule["rule"], rects, state, state))
    for case in CASES["shape"]:
        kit = case["broken"] if "kit" not in case else case["kit"] != "none"
        found.append((case["name"], case["rule"], shape(case), case["broken"], kit))
    return found


def kit_flags(folder, name, rule):
    gds, report = folder / f"{name}.gds", folder / f"{name}.lyrdb"
    result = subprocess.run(["klayout", "-b", "-r", str(DECK), "-rd", f"input={gds}", "-rd", "topcell=top",
                             "-rd", f"report={report}", "-rd", "threads=1", "-rd", "run_mode=flat"],
                            capture_output=True, text=True, timeout=600)
    if result.returncode != 0 or not report.is_file():
        raise SystemExit(f"kit deck failed on {name}: {result.stderr[-400:]}")
    items = re.findall(r"<item>.*?<category>'?([^<']*)'?</category>", report.read_text(), re.S)
    return rule in items


def script_flags(folder, name, rule):
    # the script needs its tie figure, so each case also holds the tie of the tests
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "rules.py"), str(folder / f"{name}_tied.gds"), "top"],
                            capture_output=True, text=True, timeout=120)
    line = re.search(rf"^{re.escape(rule)} .*$", result.stdout, re.M)
    if result.returncode == 2 or not line:
        raise SystemExit(f"rule script failed on {name}: {result.stdout}{result.stderr}")
    return line.group(0).endswith("BROKEN")


def main(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    differ = 0
    print(f"{'case':36} {'rule':7} {'rule text':10} {'kit deck':10} {'script':10}")
    for name, rule, rects, broken, kit in cases():
        write(folder / f"{name}.gds", rects)
        write(folder / f"{name}_tied.gds", base() + rects)
        deck, script = kit_flags(folder, name, rule), script_flags(folder, name, rule)
        differ += (deck != kit) + (script != broken)
        words = {True: "broken", False: "met"}
        print(f"{name:36} {rule:7} {words[broken]:10} {words[deck]:10} {words[script]:10}"
              f"{'' if deck == kit and script == broken else '  differs from the case'}")
    return 1 if differ else 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print(__doc__)
        sys.exit(2)
    sys.exit(main(sys.argv[1]))
