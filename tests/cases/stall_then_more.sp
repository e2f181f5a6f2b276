stall reported, then more work that must never run
r1 a 0 1k
v1 a 0 pulse(0 1 0 1n 1n 5n 10n)
.control
echo "doAnalyses: TRAN:  Timestep too small; time = 1e-06, timestep = 1.25e-20: trouble with node a"
tran 1p 20u
echo "after the stall"
.endc
.end
