cd /work/main/build/signoff/dda.sim.op/spec/op/ss_hot && stdbuf -oL ngspice -b /work/main/build/signoff/dda.sim.op/spec/op/ss_hot/run.sp
