class FescueError(Exception):
    """A failure that the command line reports as one clear message."""


class Stopped(BaseException):
    """A signal that ends the command, raised in the main thread as Ctrl-C is."""

    def __init__(self, number):
        super().__init__(number)
        self.number = number


def message(error):
    """The one line a command prints for a FescueError or a file system error."""
    if isinstance(error, OSError):
        where = f": {error.filename}" if error.filename else ""
        return f"fescue-sizer: error: {error.strerror or error}{where}"
    return f"fescue-sizer: error: {error}"
