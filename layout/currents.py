"""Highest DC currents on lna_core's branch, and the current-density derating to 125 C."""

# Highest currents over corners and crossings (mA)
STACK = 4.4                     # M1, M2 and the pair in one stack, through L1 and the loads
SIDE = STACK / 2                # each half of the pair and its load
MIRROR = STACK / 8              # M1D, whose source shares LS with M1's
LS = STACK + MIRROR             # LS and its straps carry both, 9/8 of the stack

# The techlef's DCCURRENTDENSITY limits hold at Tj = 90 C. Black's law, MTTF in proportion to
# J^-n exp(Ea/kT) with n = 2, asks the same life at 125 C from a density lower by
# exp(Ea/(2k) (1/363.15 K - 1/398.15 K)), 2.67 at Ea = 0.7 eV and 3.30 at 0.85 eV. We take 0.85 eV.
DERATE = 3.30
