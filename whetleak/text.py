def table(header, rows):
    """Text rows of left-aligned columns, the header first."""
    widths = [max(len(row[i]) for row in [header] + rows) for i in range(len(header))]
    return ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip()
            for row in [header] + rows]


def pa(value):
    """A current in A as text in pA, to 4 significant figures."""
    return f"{value * 1e12:.4g}"
