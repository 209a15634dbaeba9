"""Prints the rc-check figures of the C-only and the resistance-extracted array side by side."""

import glob
import os
import re
import sys

# Largest move from C-only to RC that the vss return may cause, nA
AIM = {"delta_na": 10.0, "full_scale_na": 40.0}
ORDER = ["delta_na", "full_scale_na", "msb_na"] + [f"bit{bit}_na" for bit in "76543210d"]
LABEL = {"delta_na": "MSB carry", "full_scale_na": "full-scale current", "msb_na": "MSB alone", "bitd_na": "dummy alone"}
LABEL.update({f"bit{bit}_na": f"bit {bit} alone" for bit in "76543210"})


def figures(folder):
    found = {}
    for log in glob.glob(os.path.join(folder, "spec", "*", "*", "run.log")):
        bench = os.path.basename(os.path.dirname(os.path.dirname(log)))
        temp = re.search(r"temp_(-?[\d.]+)", log)
        temp = float(temp.group(1)) if temp else None
        for name, value in re.findall(r"^(\w+) = (\S+)$", open(log).read(), re.M):
            found[(bench, temp, name)] = float(value)
    return found


def main(c_folder, rc_folder):
    c_only = figures(c_folder)
    rc = figures(rc_folder)
    if not c_only or not rc:
        sys.exit("rc-check: no figures found in " + (rc_folder if c_only else c_folder))
    missing = sorted(set(c_only) ^ set(rc))
    if missing:
        sys.exit(f"rc-check: figures in one run only: {missing}")

    print(f"{'Figure':<28} {'Temp':>6} {'C only':>12} {'RC':>12} {'RC - C':>9}  Aim")
    missed = 0
    for key in sorted(c_only, key=lambda key: (ORDER.index(key[2]) if key[2] in ORDER else len(ORDER), key[2], key[1])):
        bench, temp, name = key
        if name == "balance_v":
            continue
        move = rc[key] - c_only[key]
        aim = ""
        if bench == "rc" and name in AIM:
            met = abs(move) <= AIM[name]
            missed += not met
            aim = f"within {AIM[name]:g} nA: {'met' if met else 'missed'}"
        label = LABEL.get(name, name)
        print(f"{label:<28} {temp:>6g} {c_only[key]:>12.1f} {rc[key]:>12.1f} {move:>+9.1f}  {aim}")
    print(f"rc-check: {missed} aim(s) missed" if missed else "rc-check: every aim met")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: table.py C_ONLY_RUN RC_RUN")
    main(sys.argv[1], sys.argv[2])
