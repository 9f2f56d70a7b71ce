kind = "cells"
kit = "sky130"

[library]
cells = ["fraytick__rail_crossing", "fraytick__rail_crossing_slice", "fraytick__strap_2"]
layout = "build/review-rail/gds/{cell}.gds"
schematic = "tests/cases/review/rail_crossing_slice.cdl"
lef = ["build/review-rail/lef/{cell}.lef"]
tap = "fraytick__strap_2"

[[cell]]
name = "fraytick__rail_crossing"
row = false
schematic = "tests/cases/review/rail_crossing.cdl"
ports = "GAP END YA YB VPWR VGND"

[[cell]]
name = "fraytick__strap_2"
schematic = "cells/fraytick__strap_2/fraytick__strap_2.cdl"
ports = "VPWR VGND"

[spice]
options = "rshunt=1e18"
