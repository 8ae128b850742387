# Configuration of the results-table test
[[cell]]
name = "lna_core"
layout = "build/gds/lna_core.gds"
