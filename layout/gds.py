import os

import klayout.db as db


class Failure(Exception):
    pass


def read_layout(path):
    if not os.path.isfile(path):
        raise Failure(f"{path}: GDS file not found")
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        reason = str(error).splitlines()[0] if str(error) else type(error).__name__
        raise Failure(f"{path}: GDS file cannot be read ({reason})")
    return layout
