"""The errors that the command line turns into exit codes."""


class UlucapError(Exception):
    """A failure with its exit code: 2 for bad input or a missing tool, 1 for a failed run."""

    def __init__(self, message, code=1):
        super().__init__(message)
        self.code = code


class BadInput(UlucapError):
    """A spec, a kit name or a file the user gave that cannot be used (exit 2)."""

    def __init__(self, message):
        super().__init__(message, 2)


class Infeasible(UlucapError):
    """A spec that no design within its limits can meet; the message names the binding constraint (exit 2)."""

    def __init__(self, message):
        super().__init__(message, 2)
