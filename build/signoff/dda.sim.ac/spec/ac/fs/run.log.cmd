cd /work/main/build/signoff/dda.sim.ac/spec/ac/fs && stdbuf -oL ngspice -b /work/main/build/signoff/dda.sim.ac/spec/ac/fs/run.sp
