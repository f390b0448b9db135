# ------------------------------------------------------------------
# errors.py: errors and their exit codes
# ------------------------------------------------------------------


# failed run, exit 1 unless given
class UlucapError(Exception):
    def __init__(self, message, code=1):
        super().__init__(message)
        self.code = code


# unusable spec, kit, file or tool
class BadInput(UlucapError):
    def __init__(self, message):
        super().__init__(message, 2)


# spec that no design meets
class Infeasible(UlucapError):
    def __init__(self, message):
        super().__init__(message, 2)
