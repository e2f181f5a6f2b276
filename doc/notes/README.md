# Design notes

Each note records one design failure met while the first transistor-level modulator was built, with its cause and fix. Every figure in these notes comes from schematic simulations with estimated wire loads, run on 2026-12-20 and 2026-12-21 with `signoff sim` of the named bench, or directly in ngspice on decks written from those benches. In the run-time note, the first part's whole-circuit figures come from the clean-clone CI run of the first commit; the solver table comes from ngspice runs of the conversion deck at tt and 0.05 V; the closing figures come from the clean-clone CI run of commit 86c37de and `signoff sim` of testmode at tt. No figure here comes from a model or an extracted layout.
