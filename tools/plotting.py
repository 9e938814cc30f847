"""matplotlib for the project's PNG plots (make gmid, make sim), headless. A missing matplotlib stops the run: the
Makefile installs it first, and a plot the README promises is never skipped quietly."""
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402,F401
