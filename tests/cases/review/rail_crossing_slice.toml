kind = "cells"
kit = "sky130"

[library]
cells = ["fraytick__rail_crossing_slice", "fraytick__ringinv_1", "fraytick__strap_2"]
layout = "build/gds/{cell}.gds"
schematic = "cells/{cell}/{cell}.cdl"
lef = ["build/lef/{cell}.lef"]
tap = "fraytick__strap_2"

[[cell]]
name = "fraytick__rail_crossing_slice"
layout = "build/review-rail/gds/fraytick__rail_crossing_slice.gds"
schematic = "tests/cases/review/rail_crossing_slice.cdl"
lef = ["build/review-rail/lef/fraytick__rail_crossing_slice.lef"]

[[cell]]
name = "fraytick__strap_2"
ports = "VPWR VGND"

[spice]
options = "rshunt=1e18"
