# CI time-out with the extracted integrator in the test-mode record

The first CI run with integrator 1 drawn (commit 5dff410) did not end within CI's two hours. Its log ends with the analog configuration of integrator 1 passing and the whole-macro configuration still running when CI stopped it.

In that commit the conversion records merged the extracted integrator's parallel fingers and used the KLU solver, but the test-mode bench was still a plain deck. signoff handed it the extracted netlist as it stands, with one device per gate finger (250 PSP instances in integrator 1 against 116) and 2,227 coupling capacitors, solved with the sparse solver. On a 24-clock copy of the conversion deck at tt (ngspice 45, 2026-12-21, with four to six other runs on the eight cores) the unmerged extraction took 374 s of CPU for the 19 clocks after the power-up, and the merged one with KLU 233 s. The test-mode record had already been the longest run of the schematic CI (about 85 minutes of wall time while sharing the cores), so at about 1.6 times that cost it alone would have needed more than two hours. No run was made to confirm the exact figure, because it would have cost another whole CI run.

The test-mode bench is now a command bench (bench/testmode.tcl) that merges the fingers with the same tested step as the conversion bench, uses KLU, and keeps the circuit of bench/testmode.sp. A 24-clock copy of it ran at 10.6 to 10.8 s of CPU a clock in the slot trial (README, section "Run time"), against 9.1 to 9.4 s for the conversion deck.

## Second run: the trim samples

With the test-mode record merged, a clean-clone CI run of commit 1859ffc was stopped by hand after 2,910 s, when it was on course for about two hours (README, section "Run time"). The trim bench had taken the extracted integrator unmerged, because merging was kept to runs that draw no mismatch, and its warm-up had grown to 30 clocks at each of its three power-ups (design note "Trim search and common-mode settling on the extracted integrator"). One sample then cost 2,530 to 2,540 s of CPU for its 145 clocks (`signoff sim` of trim at tt, extracted, samples 2 and 3), about as much as a conversion record, and the six samples added about 250 CPU-minutes to the run.

The kit draws each MOS threshold and mobility shift with a spread of 1/sqrt(m w l), and the length and width shifts once an instance. A merged device of N fingers (m = N) therefore takes the same threshold, mobility and length spread as the schematic's single instance, on which the trim rows were first met. The trim bench now merges the fingers with that one draw a device (netlist::merged_copy with one_draw, tested in tests/test_netlist.tcl), and every other step that merges still refuses a run that draws mismatch.

## Third run: the test-path bench at ss_cold

The clean-clone CI run of commit 71245db ended after 7,028 s with SIGNOFF FAIL. In its run folders (build/signoff/kowsig/spec/testpath/) the test-path bench, still a plain deck on the unmerged extraction with the sparse solver, had ended at tt and ff_hot after about 35 minutes of wall time each, while at ss_cold its log stopped after the operating point: the 13-clock transient had not ended when the bench's 45-minute limit stopped it. The row test_path therefore failed at ss_cold, and the planted fault testpath_half_b_on_sta could catch nothing, because the row failed without it too. The figures of that run's spec table were not read past its last lines, which is all that CI printed.

The test-path bench is now a command bench (bench/testpath.tcl) around the same deck, bench/testpath.sp: it merges the fingers with the tested step of the other benches (the bench draws no mismatch, and the step refuses a header that does), puts KLU in front of the transient, retries with the sparse solver after a stall, and reports progress every four clocks. In `signoff sim signoff/kowsig.toml testpath` on 2026-12-21 (extracted integrator 1, 250 MOS instances merged into 116), ngspice took 149 s of wall time at ss_cold, with three other ngspice runs on the eight cores, and the bench read 0.851 %, tt 0.771 % and ff_hot 0.606 %, against 2 %.

## Fourth run: green, above 90 minutes

A clean-clone CI run of commit 7721edf, with the test-path bench merged, was stopped by hand after about 88 minutes so that the machine was free for the next change; its conversion records were then at 160 of their 272 clocks, and its trim sample 3 had taken 2,003 s of CPU. The bias block's VCMO divider was then cut to a quarter of its resistance, which lets the trim bench wait 24 clocks instead of 30 at each of its three power-ups (design note "Trim search and common-mode settling on the extracted integrator", section "Faster VCMO").

The clean-clone CI run of that commit, 7a9096f, ended with exit code 0 in 6,820 s on 2026-12-21. Every row that is built met its limit on the extracted integrator 1 (README, section "Results"), and both planted circuit faults were caught. The trim samples took 1,799 to 1,821 s of CPU, and the test-path bench 919 to 958 s of wall time a corner. The conversion records took 6,139 to 6,287 s of wall time and the test-mode record 6,610 s, and they set the end of the run: at about 12.5 s of CPU a clock while the machine is full, the ten records alone fill the eight cores for about 74 minutes. The miss against CI's 90 minutes stays in signoff/pending.

## Fifth run: the project's CI past two hours with the model and the tester

The clean-clone run of commit c40d2f6, which added the model bench, the cocotb tester, the generator's flow and the model fault, ended green in 7,464 s on this machine, but the project's CI did not finish it within its 7,200 s. The trim samples were the largest cost beside the records: each one measured codes 0 and ±31, ran the tester, then bisected on transistors as a cross-check and powered up twice more, at -40 and 105 C, for the drift, 1,733 to 1,764 s of ngspice CPU a sample.

The trim bench now checks the tester's code against its neighbours on transistors (scripts/trim_search.tcl, `trim::confirm`, tested in tests/test_trim.tcl) in place of the bisection: it measures the codes on either side of the tester's code, and one code further on a side where the offset has not changed sign, and fails when the code nearest zero lies more than one code from the tester's. The drift's two power-ups run only in `make trim` (KOWSIG_TRIM_DRIFT=1), and the stretch row trim_drift is listed in signoff/pending as trim_drift_ci. In the clean-clone run of commit 9213c35 (2026-12-22, empty HOME, nothing else on the machine) a trim sample took 281 to 308 s of CPU and the planted faults 230 s, and the run ended in 2,634 s; it failed only on the pending row for the drift, which commit 38f2bf9 made a project row. The project's CI then passed commit 38f2bf9 in 2,898 s. The records ran at 7.4 to 8.7 s of wall time a clock in that clean-clone run against 22 to 24 s in the run of c40d2f6, so the host's speed moves the run time more than these changes do (README, section "Run time").
