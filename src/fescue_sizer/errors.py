class FescueError(Exception):
    """A failure that the command line reports as one clear message."""


class Stopped(BaseException):
    """A signal that ends the command, raised in the main thread as Ctrl-C is."""

    def __init__(self, number):
        super().__init__(number)
        self.number = number
