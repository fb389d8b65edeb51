"""Run folders of the plots"""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))

from benches import spice  # noqa: E402


class RunError(Exception):
    pass


def oscillator_netlist(folder):
    """'extracted' or 'schematic', from the oscillator in a signoff run folder's cells.spice."""
    netlist = pathlib.Path(folder) / "cells.spice"
    if not netlist.is_file():
        raise RunError(f"no cells.spice in {folder}, so the oscillator's netlist is unknown")
    try:
        return spice.cell_source(netlist.read_text(errors="replace"), "vco")
    except spice.BenchError as error:
        raise RunError(f"{netlist}: {error}") from None
