import numpy as np

from .text import table  # macro.py and netlist.py call it as plots.table

ERROR_BINS = np.array([-np.inf, -5, -4, -3, -2, -1, 0, 1, 2, 3, 4, 5, np.inf])


def bin_labels(edges=ERROR_BINS):
    labels = []
    for low, high in zip(edges[:-1], edges[1:]):
        if np.isinf(low):
            labels.append(f"< {high:g}")
        elif np.isinf(high):
            labels.append(f">= {low:g}")
        else:
            labels.append(f"{low:g} to {high:g}")
    return labels


def histogram_table(columns, edges=ERROR_BINS, heading="error (%)"):
    """Counts per bin, one column per name, as text."""
    counts = {name: [str(c) for c in np.histogram(np.asarray(values), bins=edges)[0]]
              for name, values in columns.items()}
    return count_table(counts, edges, heading,
                       ["points"] + [str(len(values)) for values in columns.values()])


def count_table(columns, edges, heading, total=None):
    """Figures per bin, given as text, one column per name."""
    names = list(columns)
    labels = bin_labels(edges)
    if any(len(columns[name]) != len(labels) for name in names):
        raise ValueError(f"every column needs {len(labels)} bins")
    header = [heading] + names
    rows = [[label] + [columns[name][i] for name in names] for i, label in enumerate(labels)]
    if total:
        rows.append(total)
    widths = [max(len(row[i]) for row in [header] + rows) for i in range(len(header))]
    return "\n".join("  ".join(text.rjust(width) for text, width in zip(row, widths))
                     for row in [header] + rows)


def histogram_png(path, panels, title):
    """One panel per (role, temperature), with the fit and holdout errors overlaid."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    roles = list(dict.fromkeys(role for role, _ in panels))
    temps = sorted({temp for _, temp in panels})
    figure, axes = plt.subplots(len(roles), len(temps), figsize=(3.2 * len(temps), 2.4 * len(roles)),
                                squeeze=False, sharex=True)
    bins = np.linspace(-5, 5, 41)
    for r, role in enumerate(roles):
        for t, temp in enumerate(temps):
            axis = axes[r][t]
            for label, values in panels.get((role, temp), {}).items():
                axis.hist(np.clip(values, -5, 5), bins=bins, histtype="step", density=True, label=label)
            axis.set_title(f"{role}, {temp:g} C", fontsize=9)
            axis.tick_params(labelsize=7)
            if r == len(roles) - 1:
                axis.set_xlabel("fitted / direct - 1 (%)", fontsize=8)
    axes[0][0].legend(fontsize=7)
    figure.suptitle(title, fontsize=10)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=110)
    plt.close(figure)
