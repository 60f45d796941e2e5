import re

from .errors import ParameterError

NAME = re.compile(r"[A-Za-z0-9_]+")


def check(value, parameter, what):
    """Refuses a name that the GDS, the netlist or an LVS run would read differently from the text given."""
    if not isinstance(value, str) or not NAME.fullmatch(value):
        raise ParameterError(parameter, f"{what} {value!r} must be letters, digits and underscores")


def check_cell(name):
    check(name, "name", "cell name")


def check_distinct(values, parameter, what):
    """Refuses a name given twice, also in another case, because SPICE reads both as one."""
    seen = {}
    for value in values:
        first = seen.get(value.upper())
        if first == value:
            raise ParameterError(parameter, f"{what} {value} stands twice")
        if first is not None:
            raise ParameterError(parameter, f"{what} {first} and {value} differ only in case, which SPICE reads "
                                            "as one name")
        seen[value.upper()] = value
