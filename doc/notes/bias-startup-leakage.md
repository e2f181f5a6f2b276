# Bias start-up current and dead state

The first start-up pull-up had its gate on VSSA and drew 0.9 uA at all times, against a budget of tens of nanoamperes. Its gate now sits on VCMO and its channel is 100 um long, so it draws about 50 nA at tt.

Without the start-up, the constant-gm loop stays in its zero-current state at ss, -40 C (a 200 us run from the dead state), while at tt leakage alone starts it. The bias bench therefore compares the ramped copies against a separately biased healthy copy, and prints no start-up time if a ramped copy ends more than 5 % from it. A planted fault that moves the kick device to the wrong node is caught this way.
