# ------------------------------------------------------------------
# budget.py: the neuron's supply current by part
# ------------------------------------------------------------------

import math

from ..errors import Infeasible, UlucapError

SUPPLIES = ("vdd", "vddd")


# {part: {supply: A}} checked against budget.supply_current; the refusal names the largest part
def check(spec, shares):
    if not shares:
        raise UlucapError("the current budget has no parts to add up")
    totals = {}
    for part, share in shares.items():
        if not isinstance(share, dict) or set(share) - set(SUPPLIES):
            raise UlucapError(f"current budget: part {part} gives {share!r}, not currents of {', '.join(SUPPLIES)}")
        values = [share.get(supply, 0.0) for supply in SUPPLIES]
        if any(isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) or v < 0 for v in values):
            raise UlucapError(f"current budget: part {part} gives {share!r}, not currents of zero or more")
        totals[part] = sum(values)
    total = sum(totals.values())
    if total > spec.supply_current * (1 + 1e-9):
        largest = max(totals, key=totals.get)
        raise Infeasible(f"current budget: the parts need {total * 1e6:.2f} uA while firing at the highest rate, "
                         f"budget.supply_current gives {spec.supply_current * 1e6:.2f} uA; the largest part is "
                         f"{largest} with {totals[largest] * 1e6:.2f} uA")
    return {"parts": totals, "total": total, "budget": spec.supply_current}


def report(found):
    lines = [f"supply current while firing: {found['total'] * 1e6:.2f} uA of {found['budget'] * 1e6:.2f} uA"]
    for part, current in found["parts"].items():
        lines.append(f"  {part:<12} {current * 1e6:7.3f} uA")
    return lines
