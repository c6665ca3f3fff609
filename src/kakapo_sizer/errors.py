# =============================================================================
# errors.py  errors that end a command cleanly
# =============================================================================


class KakapoError(Exception):
    """A fault in the input or a failed tool run, with a message for the user."""
