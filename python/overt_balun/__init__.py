"""Reduction of the overt_balun benches' raw files and S-parameters."""
