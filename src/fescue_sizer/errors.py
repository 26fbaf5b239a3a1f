class FescueError(Exception):
    """A failure that the command line reports as one clear message."""
