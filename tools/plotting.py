# a missing matplotlib stops the run: the Makefile installs it first, so that no promised plot is skipped quietly
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402,F401
