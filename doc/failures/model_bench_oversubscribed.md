# Model bench with every sine segment at once

The first cut of the merged model bench ran its four transistor sine segments beside its block runs, five ngspice runs for the one core that signoff gives a command bench. In a sign-off of fibsar on 8 cores the three model benches and the other benches kept about 20 runs going, and every run slowed: the model bench's longest run took 2572 s of analysis time against 685 s at tt with four runs beside it, and the sum over all benches rose to 199 CPU-minutes. The runs share the machine's caches and memory, so runs beyond the cores cost far more than they gain.

Fix: a command bench keeps at most a quarter of its cores busy (two runs on 8 cores, one on 2), starting with the block runs and then the segments in order. The 8-core CI run of 97da867 took 99.2 CPU-minutes, with the model bench's longest run at 1056 s of analysis and 615 s of wall time.
