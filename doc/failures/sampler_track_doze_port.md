# sampler_track deck without the doze port of cm_gen

Idle sleep gave cm_gen a sixth port, doze. The converter core and cm_settle were given it, but the sampler tracking deck kept its five-port instance, so ngspice stopped with "Too few parameters for subcircuit type cm_gen" in a clean-clone CI run. sampler_track feeds the sampler configuration's tracking_error row, sampler_tracking, and the model, agreement and sine benches, which run it first, so six rows gave no value and two configurations ended SIGNOFF FAIL. The benches that were run while idle sleep was built did not include sampler_track.

Fix: the deck ties doze to vss, which holds cm_gen awake as before. `signoff sim signoff/fibsar.toml sampler_track --corner tt` gives 0.0140 LSB again.
