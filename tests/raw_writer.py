"""ASCII ngspice raw files for the tests' own cases."""


def plot_lines(columns, plot="DC transfer characteristic", title="test case"):
    """One real plot in ngspice's ASCII form, its first column the sweep."""
    names = list(columns)
    points = len(columns[names[0]])
    lines = [
        f"Title: * {title}",
        f"Plotname: {plot}",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {points}",
        "Variables:",
    ]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        values = [f"{columns[name][point]:.15e}" for name in names]
        lines.append(f" {point}\t{values[0]}")
        lines += [f"\t{value}" for value in values[1:]]
        lines.append("")
    return lines


def write_raw(path, columns, plot="DC transfer characteristic", title="test case"):
    """One real plot, its first column the sweep."""
    path.write_text("\n".join(plot_lines(columns, plot, title)) + "\n")


def write_plots(path, cases, plot="Transient Analysis", title="test case"):
    """Several real plots, one after the other."""
    lines = []
    for columns in cases:
        lines += plot_lines(columns, plot, title)
    path.write_text("\n".join(lines) + "\n")
