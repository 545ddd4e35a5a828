"""Subcommands for the CLI registry: name -> module with add_arguments(parser) and run(args)."""
from . import compare, drift, liberty, report, timing_cmd

COMMANDS = {
    "char": timing_cmd,
    "setup-drift": drift,
    "energy": report,
    "compare": compare,
    "lib": liberty,
}
