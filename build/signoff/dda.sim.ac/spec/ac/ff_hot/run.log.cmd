cd /work/main/build/signoff/dda.sim.ac/spec/ac/ff_hot && stdbuf -oL ngspice -b /work/main/build/signoff/dda.sim.ac/spec/ac/ff_hot/run.sp
