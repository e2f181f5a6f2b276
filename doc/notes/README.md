# Design notes

Each note records one design failure met while the first transistor-level modulator was built, with its cause and fix. Every figure in these notes comes from schematic simulations with estimated wire loads, run on 2026-12-20 with `signoff sim` of the named bench, or directly in ngspice on decks written from those benches. The whole-circuit figures in the run-time note come from the CI run of the first commit. No figure here comes from a model or an extracted layout.
