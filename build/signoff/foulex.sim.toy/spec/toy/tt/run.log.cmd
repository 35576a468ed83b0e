cd /work/main/build/signoff/foulex.sim.toy/spec/toy/tt && stdbuf -oL ngspice -b /work/main/build/signoff/foulex.sim.toy/spec/toy/tt/run.sp
