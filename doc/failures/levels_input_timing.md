# Levels applied one conversion early

The first levels run at the typical corner read the codes 42 to 247 with 247 twice, because each input level was applied 400 ns before its conversion started, so every conversion sampled the level meant for the next one. The measurement was right, since it reads the input at the source when rst opens. The levels now change 300 ns after each conversion starts, while the sampler is open, and the eight codes match their ideal values.
