kind = "cells"
kit = "ihp-sg13g2"

# knot_rdff_1 has lost its entry, and knot_maj3_1 never needs one
[library]
cells = ["knot_maj3_1", "knot_rdff_1", "knot_footer_w8"]
schematic = "cells/{cell}.spice"

[[cell]]
name = "knot_footer_w8"
bias = {VGND = "vdd"}
bench = "footer"
reason = "a switch with no logic, judged by the footer bench"
