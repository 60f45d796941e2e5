class LoupgenError(Exception):
    """A failure the command line reports in one line, without a traceback."""


class ParameterError(LoupgenError, ValueError):
    """A primitive was asked for something the kit or the library cannot draw."""

    def __init__(self, parameter, message):
        super().__init__(f"{parameter}: {message}")
        self.parameter = parameter


class WriteError(LoupgenError, OSError):
    """Writing a cell's GDS or netlist failed; the message names the file, the cause and anything left over."""

    def __init__(self, path, cause, action="write"):
        super().__init__(f"cannot {action} {path}: {cause}")
        self.path = path
