"""The twilight command. Each module adds its own subcommand through register()."""

import argparse
import importlib
import sys

COMMANDS = ["stress", "ageing", "toolkit", "characterise", "index", "library", "parts", "checks"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="twilight")
    parser.add_argument("--trace", action="store_true", help="print the Python traceback on an error")
    subparsers = parser.add_subparsers(dest="command", required=True)
    for module in COMMANDS:
        importlib.import_module(f"twilight.{module}").register(subparsers)
    args = parser.parse_args(argv)
    try:
        return args.run(args) or 0
    except Exception as error:
        if args.trace:
            raise
        print(f"twilight {args.command}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
