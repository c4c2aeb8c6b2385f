# ump_c2_1 : Two-input Muller C-element

ump_c2_1 is a static two-input Muller C-element. Its output Y rises once both inputs A and B are high, falls once both are low, and holds while they differ. The state is kept by a complementary majority gate whose third input is the output itself, so the cell has no ratioed keeper and holds at any supply.

The majority gate drives the internal node yb, which the output inverter turns into Y. Both diffusion rows follow one Euler path, so every gate column is shared by an nfet and a pfet. The two B gates meet in a poly bar over the top of the cell, the two feedback gates in a bridge over the rail contact between them, and yb runs in met1 because it must cross the Y and B wiring.
