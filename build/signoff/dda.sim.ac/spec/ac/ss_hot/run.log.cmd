cd /work/main/build/signoff/dda.sim.ac/spec/ac/ss_hot && stdbuf -oL ngspice -b /work/main/build/signoff/dda.sim.ac/spec/ac/ss_hot/run.sp
