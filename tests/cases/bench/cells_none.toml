[library]
layout = "build/gds/{cell}.gds"

[[cell]]
name = "TAP"
