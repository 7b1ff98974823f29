cd /work/main/build/signoff/dda.sim.op/spec/op/tt && stdbuf -oL ngspice -b /work/main/build/signoff/dda.sim.op/spec/op/tt/run.sp
