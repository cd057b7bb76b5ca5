"""Trim-code bookkeeping shared by the model's search and the transistor checks of its picks."""


class CodeError(ValueError):
    pass


def neighbours(pick, last):
    """The one-LSB neighbours of pick that exist in a word of codes 0 to last."""
    if not 0 <= pick <= last:
        raise CodeError(f"code {pick} lies outside 0 to {last}")
    return [code for code in (pick - 1, pick + 1) if 0 <= code <= last]


def lower_neighbours(pick, last, residues):
    """Neighbours of pick with a lower residue. A pick at an end code counts its missing neighbour as
    lower, because the optimum may lie outside the word."""
    around = neighbours(pick, last)
    missing = [code for code in [pick] + around if code not in residues]
    if missing:
        raise CodeError(f"no residue for code {missing[0]}")
    return 2 - len(around) + sum(residues[code] < residues[pick] for code in around)


def margin(pick, last):
    """Codes between pick and the nearer end of its word."""
    if not 0 <= pick <= last:
        raise CodeError(f"code {pick} lies outside 0 to {last}")
    return min(pick, last - pick)
