"""Cell registry"""

from . import blend, ring_vco, vco_stage

# children come before the cells that place them
CELLS = [vco_stage, blend, ring_vco]


def by_name(name):
    for cell in CELLS:
        if cell.NAME == name:
            return cell
    raise KeyError(f"no cell {name!r} in the registry")
