"""Holds the committed IBIS and AMI files to the drvlevels bench's figures of a signoff run, corner by corner."""

import argparse
import math
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from lugvane import ibis, ibis_bench, ibis_measure  # noqa: E402

CORNERS = ("tt", "ss", "ff")
FIGURES = ("ibis_swing_mv", "ibis_edge_ps", "ibis_post_weight")
SWING_TOLERANCE = 0.02
EDGE_TOLERANCE_PS = 1.0
WEIGHT_TOLERANCE = 0.02
C_COMP_TOLERANCE = 0.02

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$")


class CheckError(RuntimeError):
    pass


def bench_figures(run_folder, corner, bench="drvlevels"):
    """The bench's IBIS figures from its log in a signoff run folder, and the C_comp that its runs give."""
    folder = os.path.join(run_folder, "spec", bench, corner)
    log = os.path.join(folder, "command.log")
    if not os.path.isfile(log):
        raise CheckError(f"no {bench} bench log {log}")
    found = {}
    with open(log) as handle:
        for line in handle:
            match = FIGURE_LINE.match(line)
            if not match or match.group(1) not in FIGURES:
                continue
            name, text = match.groups()
            if name in found:
                raise CheckError(f"{log} prints {name} twice")
            try:
                value = float(text)
            except ValueError:
                raise CheckError(f"{log} prints {name} = {text!r}, not a number") from None
            if not math.isfinite(value):
                raise CheckError(f"{log} prints {name} = {text}")
            found[name] = value
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise CheckError(f"{log} lacks {', '.join(missing)}")

    tables = ibis_measure.read_figures(os.path.join(folder, ibis_bench.FILES["figures"]), ibis_bench.FIGURES)
    if tables["corner"] != corner:
        raise CheckError(f"{folder} holds IBIS tables of the {tables['corner']} corner")
    driver = float(tables["c_comp_f"])
    found["c_comp_f"] = ibis.die_capacitance(driver, ibis.run_cscale(folder), ibis.pad_capacitance())
    return found


def compare(bench, view, weight):
    """Misses of one corner, as sentences; an empty list when the files agree with the bench."""
    misses = []
    swing = bench["ibis_swing_mv"]
    if abs(view["swing_mv"] - swing) > SWING_TOLERANCE * abs(swing):
        misses.append(f"swing {view['swing_mv']:.1f} mV in the IBIS file against {swing:.1f} mV "
                      f"from the bench, beyond {SWING_TOLERANCE:.0%}")
    edge = bench["ibis_edge_ps"]
    if abs(view["edge_ps"] - edge) > EDGE_TOLERANCE_PS:
        misses.append(f"rising edge {view['edge_ps']:.2f} ps in the IBIS file against {edge:.2f} ps "
                      f"from the bench, beyond {EDGE_TOLERANCE_PS:g} ps")
    if abs(weight - bench["ibis_post_weight"]) > WEIGHT_TOLERANCE * abs(bench["ibis_post_weight"]):
        misses.append(f"post_weight {weight:.4f} in the AMI file against {bench['ibis_post_weight']:.4f} "
                      f"from the bench, beyond {WEIGHT_TOLERANCE:.0%}")
    c_comp = bench["c_comp_f"]
    if abs(view["c_comp_f"] - c_comp) > C_COMP_TOLERANCE * c_comp:
        misses.append(f"C_comp {view['c_comp_f'] * 1e15:.2f} fF in the IBIS file against {c_comp * 1e15:.2f} fF "
                      f"from the bench's driver and the pad, beyond {C_COMP_TOLERANCE:.0%}")
    for key, name in (("r_pkg_max", "R_pkg"), ("l_pkg_max", "L_pkg"), ("c_pkg_max", "C_pkg")):
        if view[key] != 0:
            misses.append(f"[Package] {name} is {view[key]:g}, not 0; the pad belongs in C_comp")
    return misses


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="signoff run folder, such as build/signoff/lane")
    parser.add_argument("ibs", help="IBIS file")
    parser.add_argument("ami", help="AMI parameter file")
    parser.add_argument("--bench", default="drvlevels", help="bench whose runs wrote the IBIS tables")
    args = parser.parse_args(argv)

    failed = []
    for corner in CORNERS:
        try:
            bench = bench_figures(args.run, corner, args.bench)
            view = ibis.corner_view(args.ibs, corner)
            weight = ibis.ami_parameters(args.ami, corner)["post_weight"]
        except (CheckError, ValueError, OSError) as error:
            print(f"ibis-check: {corner}: {error}", file=sys.stderr)
            failed.append(corner)
            continue
        misses = compare(bench, view, weight)
        for miss in misses:
            print(f"ibis-check: {corner}: {miss}", file=sys.stderr)
        if misses:
            failed.append(corner)
        else:
            print(f"ibis-check: {corner}: swing {view['swing_mv']:.1f} mV (bench {bench['ibis_swing_mv']:.1f}), "
                  f"edge {view['edge_ps']:.2f} ps (bench {bench['ibis_edge_ps']:.2f}), "
                  f"post_weight {weight:.4f} (bench {bench['ibis_post_weight']:.4f}), "
                  f"C_comp {view['c_comp_f'] * 1e15:.2f} fF (bench and pad {bench['c_comp_f'] * 1e15:.2f})")
    if failed:
        print(f"ibis-check: failed at {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
