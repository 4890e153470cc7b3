# ------------------------------------------------------------------------------
# markdown.py  aligned Markdown tables for generated reports
# ------------------------------------------------------------------------------


def table(head, rows, left):
    """Columns whose index is in left are flushed left, the others right."""
    rows = [[str(text).replace("|", "\\|") for text in row] for row in rows]
    head = [str(text) for text in head]
    widths = [max(len(line[i]) for line in [head] + rows) for i in range(len(head))]
    aligns = ["-" if i in left else ":" for i in range(len(head))]
    lines = ["| " + " | ".join(text.ljust(width) if align == "-" else text.rjust(width)
                               for text, width, align in zip(line, widths, aligns)) + " |"
             for line in [head] + rows]
    rule = "|" + "|".join("-" * (width + 1) + align for width, align in zip(widths, aligns)) + "|"
    return "\n".join([lines[0], rule] + lines[1:])
