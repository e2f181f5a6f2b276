Progress lines from a stopped and resumed transient
vin in 0 pulse(0 1 0 1n 1n 5n 10n)
rin in out 1k
cout out 0 1p
.control
set num_threads=1
tran 0.1n 40n
echo "progress: 40 ns done"
.endc
.end
