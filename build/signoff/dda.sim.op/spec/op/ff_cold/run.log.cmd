cd /work/main/build/signoff/dda.sim.op/spec/op/ff_cold && stdbuf -oL ngspice -b /work/main/build/signoff/dda.sim.op/spec/op/ff_cold/run.sp
