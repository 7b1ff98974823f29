cd /work/main/build/signoff/dda.sim.ac/spec/ac/sf && stdbuf -oL ngspice -b /work/main/build/signoff/dda.sim.ac/spec/ac/sf/run.sp
