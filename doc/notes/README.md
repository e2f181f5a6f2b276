# Design notes

Each note records one design failure met while the modulator was built and integrator 1 was drawn, with its cause and fix. Every figure in these notes comes from schematic simulations with estimated wire loads, run on 2026-12-20 and 2026-12-21 with `signoff sim` of the named bench, or directly in ngspice on decks written from those benches. In the run-time note, the first part's whole-circuit figures come from the clean-clone CI run of the first commit; the solver table comes from ngspice runs of the conversion deck at tt and 0.05 V; the closing figures come from the clean-clone CI run of commit 86c37de and `signoff sim` of testmode at tt. The notes from 2026-12-22 on the trim tester, the model's step ramp, the stimulus generator and the test-mode gap also give figures from the real-number model, from the generator's RTL in Icarus or from floating-point and ideal-loop studies, and each says which beside the figure. The notes on integrator 1's layout, on the extracted integrator's run time and on the CI time-out also give figures from the extracted layout of integrator 1 (capacitance only), and each of those says so beside the figure.
