"""Python model of the firn-hold stage and its fit from block simulations."""
