class SpiceError(Exception):
    pass


class SimulationError(SpiceError):
    pass


class IncludeError(SpiceError):
    pass


class CacheError(SpiceError):
    pass


class ConvergenceError(SpiceError):
    pass


class JobError(SpiceError):
    pass
