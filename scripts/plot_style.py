"""Common frame of the datasheet plots."""

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def new_axes():
    return plt.subplots(figsize=(6, 3.2), dpi=100)


def finish(figure, axes, xlabel, ylabel, title, png):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title, fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(png)
