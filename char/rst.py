# ----------------------------------------------------------------------------
# rst.py  reStructuredText pieces of the generated documents
# ----------------------------------------------------------------------------


def names(items):
    items = list(items)
    if len(items) < 3:
        return " and ".join(items)
    return ", ".join(items[:-1]) + " and " + items[-1]


def wrap(text, width=79):
    lines, line = [], ""
    for word in text.split():
        if line and len(line) + 1 + len(word) > width:
            lines.append(line)
            line = word
        else:
            line = f"{line} {word}" if line else word
    return lines + ([line] if line else [])


def heading(lines, count, title):
    text = f"{count}. {title}"
    while lines and not lines[-1]:
        lines.pop()
    lines += ["", "", text, "=" * len(text), ""]


def list_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}",
             ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" if cell not in ("", None) else "     -" for cell in row[1:]]
    return lines + [""]
