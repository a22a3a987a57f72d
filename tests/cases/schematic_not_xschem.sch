This file is not an xschem schematic.
