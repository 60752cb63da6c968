# ==============================================================================
# rst_table.py  Simple reStructuredText table of text cells
# ==============================================================================


def rst_table(rows):
    """The table of rows, the first row being the header, as one string."""
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    rule = " ".join("=" * width for width in widths)
    line = lambda row: " ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()
    return "\n".join([rule, line(rows[0]), rule] + [line(row) for row in rows[1:]] + [rule])
