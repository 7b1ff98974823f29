cd /work/main/build/signoff/dda.sim.ac/spec/ac/tt && stdbuf -oL ngspice -b /work/main/build/signoff/dda.sim.ac/spec/ac/tt/run.sp
