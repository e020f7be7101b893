"""The answer of duty-corner design-cells, read alike by every check that asks it."""


class DesignCellsError(Exception):
    pass


def parse_answer(text, cells):
    """{cell: (state, row)} of design-cells' lines: present CELL, missing CELL or withheld CELL ROW, every cell
    asked answered exactly once and no other."""
    answers = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) == 2 and fields[0] in ("present", "missing") or len(fields) == 3 and fields[0] == "withheld":
            if fields[1] in answers:
                raise DesignCellsError(f"design-cells answered {fields[1]} twice")
            answers[fields[1]] = (fields[0], fields[2] if len(fields) == 3 else "")
        else:
            raise DesignCellsError(f"design-cells line {number} not parsed: '{line}'")
    unasked = sorted(set(answers) - set(cells))
    unanswered = [cell for cell in cells if cell not in answers]
    if unasked or unanswered:
        raise DesignCellsError("design-cells answered " + ", ".join(unasked or ["-"]) + " and not "
                               + ", ".join(unanswered or ["-"]))
    return answers
