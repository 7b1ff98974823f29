cd /work/main/build/signoff/dda.sim.op/spec/op/fs && stdbuf -oL ngspice -b /work/main/build/signoff/dda.sim.op/spec/op/fs/run.sp
