# Integrator 1 layout: two builds at once break the kit's PCells

In a `signoff run --only faults` on 2026-12-22, the two planted faults that rebuild integrator 1's layout ran side by side, and one of them (testpath_half_b_on_sta) failed in its layout build with FileNotFoundError on /tmp/via_stack_code_pre.py, before any bench ran. The kit's PCell library writes and then reads fixed files under /tmp as it loads, so two KLayout processes that load it at the same moment remove each other's files.

The Makefile's layout rule now runs the layout script under `flock /tmp/kowsig_pcell.lock`, so one build loads the library at a time and the other waits a few seconds. The drawn layout does not change. Builds made outside make (a bare `$PYTHON_EXE layout/integ1.py`) take no lock, so two of them must not run at once.
