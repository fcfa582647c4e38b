import argparse
import sys

from ubchain import UbchainError


def rules_command(args):
    from ubchain import rules
    table = rules.load(args.file)
    if args.list:
        for rule in table:
            print(rule.listing())
    print(f"{len(table)} rules from {args.file}")


def build_command(args):
    from ubchain import build
    build.build(args.cells, args.out, everything=args.all, rule_files=args.rules)


def parser():
    top = argparse.ArgumentParser(prog="ubchain")
    commands = top.add_subparsers(dest="command", required=True)

    rules_parser = commands.add_parser("rules", help="rule tables")
    rules_verbs = rules_parser.add_subparsers(dest="verb", required=True)
    load_parser = rules_verbs.add_parser("load", help="load a rule table")
    load_parser.add_argument("file")
    load_parser.add_argument("--list", action="store_true", help="print every rule")
    load_parser.set_defaults(run=rules_command)

    build_parser = commands.add_parser("build", help="generate layout and LEF")
    build_parser.add_argument("cells", nargs="*")
    build_parser.add_argument("--all", action="store_true", help="every library cell")
    build_parser.add_argument("--out", default="build")
    build_parser.add_argument("--rules", action="append", help="rule tables in place of rules/*.csv")
    build_parser.set_defaults(run=build_command)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        args.run(args)
    except UbchainError as error:
        print(f"ubchain: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
