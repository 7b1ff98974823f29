cd /work/main/build/signoff/dda.sim.op/spec/op/sf && stdbuf -oL ngspice -b /work/main/build/signoff/dda.sim.op/spec/op/sf/run.sp
