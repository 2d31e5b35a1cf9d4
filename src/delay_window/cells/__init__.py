"""Cell registry"""

from . import and2, ao22, blend, blend_dummy, driver, inverter, ring_vco, vco_stage

# children come before the cells that place them
CELLS = [vco_stage, blend, blend_dummy, ring_vco, ao22, and2, driver, inverter]


def by_name(name):
    for cell in CELLS:
        if cell.NAME == name:
            return cell
    raise KeyError(f"no cell {name!r} in the registry")
