import sys


def add_arguments(parser):
    pass


def command(args):
    print("spread study: not built yet", file=sys.stderr)
    return 1
