kind = "models"

[models]
no_liberty = "analog"

[[corner]]
name = "slow"
process = "ss"
vdd = 1.08

[[spec]]
name = "comparator_delay"
figure = "comparator.delay_ns"
max = 12
about = "Comparator delay at either threshold"

[[spec]]
name = "enob"
figure = "enob.bits"
min = 7.0
at = { rsens = ["10k", "75k"] }

[[spec]]
name = "enob_stretch"
min = 8.0
stretch = true
