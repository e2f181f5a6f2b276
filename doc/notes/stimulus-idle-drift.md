# Idle stimulus pattern drift

With a zero input, the stimulus modulator's four-clock idle pattern slipped about 373 clocks after a clear, so a 1024-clock window averaged ±2/1024 instead of zero. A tester that trims offset on the idle pattern would see this as a 2 mV offset. The generator now restarts its modulator state every 256 clocks while the idle code is selected, so every 256-clock block sums to exactly zero.
