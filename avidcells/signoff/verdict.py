"""The error a failed sign-off raises."""

from __future__ import annotations

from ..errors import AvidError


class SignoffError(AvidError):
    """A layout ran through a sign-off tool cleanly but did not pass it (DRC errors, LVS mismatch)."""
