cd /work/main/build/signoff/dda.sim.ac/spec/ac/ff_cold && stdbuf -oL ngspice -b /work/main/build/signoff/dda.sim.ac/spec/ac/ff_cold/run.sp
