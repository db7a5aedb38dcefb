class DesignError(Exception):
    """An input that the tool can't use: the message says which and why."""
