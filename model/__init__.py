"""Behavioural model of overt_balun: the plan's equations with parameters from block simulations."""
