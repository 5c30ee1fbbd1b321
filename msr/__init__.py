"""msr: build and sign-off of the msr state-retention cell library for IHP SG13G2."""
__version__ = "0.1.0"   # the release's version (make release)
