cd /work/main/build/signoff/dda.sim.op/spec/op/ss_cold && stdbuf -oL ngspice -b /work/main/build/signoff/dda.sim.op/spec/op/ss_cold/run.sp
