"""Errors the library raises.  Each names what is wrong, so a user can act on it."""


class AvidError(Exception):
    """Base of every error the library raises on purpose."""


class KitError(AvidError):
    """Unknown process kit, or the kit's files are not where they should be."""


class ParameterError(AvidError, ValueError):
    """A parameter given at the edge of the library is out of range or of the wrong kind."""


class ToolError(AvidError):
    """An EDA tool is missing, or it ran and failed (including failures it hides behind exit 0)."""


class MissingToolError(ToolError):
    """An EDA tool the run needs is not on PATH: bad set-up, found before anything runs."""


class SignoffError(AvidError):
    """A layout ran through a sign-off tool cleanly but did not pass it (DRC errors, LVS mismatch)."""
