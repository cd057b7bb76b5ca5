"""Matching of the p and n sides of the core's branch buses, read from the merged extraction.

usage: matching.py [MERGED.spice]
"""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from measure import extraction  # noqa: E402

CELL = "switch_array"
DEFAULT = pathlib.Path("build/merged/switch_array.spice")
BRANCHES = "abc"
PHASES = [f"ph{k}" for k in range(10)]
FEMTO = 1e-15

# B's load conductance over A's, the ratio the buses are matched to; the front-end bench's own output
# resistances give 2.16 at tt (102.8 and 47.7 ohm)
ROUT_RATIO = 1.95
SIDE_TOLERANCE = 0.03
RATIO_TOLERANCE = 0.05
PHASE_TOLERANCE = 2 * FEMTO
# cross-branch couplings of the first drawn core, before its buses were matched, averaged over p and n and
# rounded up to 0.01 fF
CROSS_LIMIT = {("a", "b"): 14.73 * FEMTO, ("b", "c"): 19.03 * FEMTO, ("a", "c"): 2.29 * FEMTO}


class MatchingError(ValueError):
    pass


def side_totals(found):
    """{side: farads} of the six bus sides. Raises when a side is missing from the extraction."""
    nets = {net for pair in found for net in pair}
    sides = [f"{branch}_{polarity}" for branch in BRANCHES for polarity in "pn"]
    if missing := [side for side in sides + PHASES if side not in nets]:
        raise MatchingError(f"no capacitance on {', '.join(missing)}")
    return {side: extraction.total(found, side) for side in sides}


def mismatch(first, second):
    """Difference of two capacitances relative to the smaller one."""
    low = min(first, second)
    if not low > 0:
        raise MatchingError(f"a side has {low:g} F")
    return abs(first - second) / low


def figures(found):
    """Every figure of the table, and one verdict for each criterion."""
    totals = side_totals(found)
    result = {"totals": totals, "side": {}, "ratio": {}, "phase": {}, "cross": {}, "verdict": {}}
    sides = sorted(totals)
    result["couplings"] = {(first, second): extraction.between(found, first, second)
                           for index, first in enumerate(sides) for second in sides[index + 1:]}
    for branch in BRANCHES:
        result["side"][branch] = mismatch(totals[f"{branch}_p"], totals[f"{branch}_n"])
        for phase in PHASES:
            p = extraction.between(found, phase, f"{branch}_p")
            n = extraction.between(found, phase, f"{branch}_n")
            result["phase"][branch, phase] = (p, n, abs(p - n))

    # time constants, each side and the branch as a whole
    for other in "ac":
        ratios = {polarity: totals[f"b_{polarity}"] / totals[f"{other}_{polarity}"] for polarity in "pn"}
        ratios["branch"] = (totals["b_p"] + totals["b_n"]) / (totals[f"{other}_p"] + totals[f"{other}_n"])
        result["ratio"][other] = ratios

    for pair in CROSS_LIMIT:
        first, second = pair
        same = [extraction.between(found, f"{first}_{polarity}", f"{second}_{polarity}") for polarity in "pn"]
        opposite = [extraction.between(found, f"{first}_{polarity}", f"{second}_{'np'['pn'.index(polarity)]}")
                    for polarity in "pn"]
        result["cross"][pair] = {"same": same, "opposite": opposite, "average": sum(same) / 2}

    verdict = result["verdict"]
    verdict["sides within 3 %"] = all(value <= SIDE_TOLERANCE for value in result["side"].values())
    verdict["phase couplings within 2 fF"] = all(diff <= PHASE_TOLERANCE for _, _, diff in result["phase"].values())
    verdict["C_b/C_a and C_b/C_c within 5 %"] = all(abs(value / ROUT_RATIO - 1) <= RATIO_TOLERANCE
                                                   for ratios in result["ratio"].values() for value in ratios.values())
    verdict["cross-branch couplings at or below the first layout's"] = all(
        cross["average"] <= CROSS_LIMIT[pair] for pair, cross in result["cross"].items())
    return result


def femto(value):
    return f"{value / FEMTO:7.1f}"


def report(result):
    lines = ["side totals (fF)", "  branch      p       n  p-n diff %"]
    for branch in BRANCHES:
        totals = result["totals"]
        lines.append(f"  {branch}     {femto(totals[f'{branch}_p'])} {femto(totals[f'{branch}_n'])}"
                     f"  {100 * result['side'][branch]:6.2f}")

    lines += ["", f"time constants against r_out,a/r_out,b = {ROUT_RATIO}", "  ratio         p      n  branch  off %"]
    for other, ratios in result["ratio"].items():
        off = max(abs(value / ROUT_RATIO - 1) for value in ratios.values())
        lines.append(f"  C_b/C_{other}    {ratios['p']:5.3f}  {ratios['n']:5.3f}  {ratios['branch']:5.3f}"
                     f"  {100 * off:5.2f}")

    lines += ["", "phase to bus (fF, p / n / diff)", "  phase " + "".join(f"{branch:>22}" for branch in BRANCHES)]
    for phase in PHASES:
        cells = "".join(f"  {femto(p)} {femto(n)} {femto(diff)}"
                        for p, n, diff in (result["phase"][branch, phase] for branch in BRANCHES))
        lines.append(f"  {phase:5} {cells}")

    lines += ["", "bus to bus (fF)"]
    for (first, second), farads in result["couplings"].items():
        lines.append(f"  {first}-{second}  {femto(farads)}")

    lines += ["", "cross-branch, averaged over p and n (fF)", "  pair  p-p     n-n     average limit   p-n     n-p"]
    for (first, second), cross in result["cross"].items():
        lines.append(f"  {first}-{second}  {femto(cross['same'][0])} {femto(cross['same'][1])} "
                     f"{femto(cross['average'])} {femto(CROSS_LIMIT[first, second])} "
                     f"{femto(cross['opposite'][0])} {femto(cross['opposite'][1])}")

    lines += [""] + [f"{'met' if met else 'missed'}: {name}" for name, met in result["verdict"].items()]
    return "\n".join(lines)


def main(arguments):
    if len(arguments) > 1:
        sys.exit(__doc__.strip().splitlines()[-1])
    source = pathlib.Path(arguments[0]) if arguments else DEFAULT
    try:
        found = extraction.capacitances(source.read_text(), CELL)
        result = figures(found)
    except (OSError, extraction.ExtractionError, MatchingError) as error:
        sys.exit(f"matching: {error}")
    print(f"{source}, subcircuit {CELL}")
    print(report(result))


if __name__ == "__main__":
    main(sys.argv[1:])
