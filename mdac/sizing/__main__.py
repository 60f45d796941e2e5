import sys

from .design import size
from .devices import DOC, ROOT
from .note import ngspice_version, render, source_commit, status


def main(argv=None):
    result = size()
    text = render(result, ngspice_version(), source_commit())
    DOC.write_text(text)
    for budget in result.budgets.values():
        print(f"{budget.name}: {100 * budget.fraction:.1f}% of the limit, {status(budget.closes)}")
    for corner, model in result.loop_models.items():
        print(f"Phase margin at {corner}, loop model: {model.margin.degrees:.1f} degrees at "
              f"{model.margin.crossover / 1e6:.1f} MHz, {model.halved.degrees:.1f} degrees with Cc halved")
    for check in result.checks:
        print(f"{check.name}: {check.value}, {'met' if check.met else 'not met'}")
    print("Headroom and gain:")
    print("\n".join(result.headroom))
    print(f"wrote {DOC.relative_to(ROOT)}")
    if result.unmet:
        print("not met: " + "; ".join(result.unmet), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
