# Core schematic symbols not found

The first netlist of the core held "IS MISSING" in place of its three instances. The kit's xschem rc
file sets the library path to the kit's and xschem's own folders only, so neither "doubler.sym" nor
"./doubler.sym" was found from cells/core.sch. The instances now name cells/doubler.sym and its
neighbours relative to the project's root, where make runs xschem, and the netlist rule fails on
"IS MISSING".
