[[spec]]
name = "decision"
figure = "delay.decision_ns"
max = 10
unit = "ns"
about = "schematic: decision time"

[[spec]]
name = "sndr"
figure = "model.sndr_db"
min = 44
unit = "dB"
about = "model: SNDR near Nyquist"

[[spec]]
name = "weights"
figure = "ladder.weight_error_lsb"
max = 0.4
unit = "LSB"
about = "extracted ladder: worst weight error"

[[spec]]
name = "code"
figure = "levels.code_error_lsb"
max = 2
unit = "LSB"
about = "transistors: worst code error"
