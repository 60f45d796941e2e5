class ParameterError(ValueError):
    """A primitive was asked for something the kit or the library cannot draw."""

    def __init__(self, parameter, message):
        super().__init__(f"{parameter}: {message}")
        self.parameter = parameter
