cd /work/main/build/signoff/dda.sim.op/spec/op/ff_hot && stdbuf -oL ngspice -b /work/main/build/signoff/dda.sim.op/spec/op/ff_hot/run.sp
