"""msr: build and sign-off of the msr state-retention cell library for IHP SG13G2."""
