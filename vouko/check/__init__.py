# ------------------------------------------------------------------------------
# __init__.py  checks on written layouts
# ------------------------------------------------------------------------------

from vouko.check.layout import Finding, InputError, Report, check, check_layout, load, summary

__all__ = ["Finding", "InputError", "Report", "check", "check_layout", "load", "summary"]
