"""FaithfulDelay RF extraction: scikit-rf based group delay and S-parameter figures (see ttd.py)."""
