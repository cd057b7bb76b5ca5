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


def vertex(pick, last, powers):
    """Fractional code of the least residue, the vertex of the parabola through the residue powers at pick and both
    neighbours. Raises for an end-code pick, a parabola without a minimum or a vertex beyond the neighbours,
    each of which would be an extrapolation."""
    around = neighbours(pick, last)
    if len(around) < 2:
        raise CodeError(f"the pick {pick} is an end code of 0 to {last}, so it has one neighbour and the vertex "
                        "would be extrapolated")
    missing = [code for code in (pick - 1, pick, pick + 1) if code not in powers]
    if missing:
        raise CodeError(f"no residue for code {missing[0]}")
    below, middle, above = (powers[code] for code in (pick - 1, pick, pick + 1))
    if not all(value >= 0 for value in (below, middle, above)):
        raise CodeError(f"a residue power around code {pick} is negative")
    curvature = below - 2 * middle + above
    if not curvature > 0:
        raise CodeError(f"the residues around code {pick} bend downwards, so their parabola has no minimum")
    found = pick + (below - above) / (2 * curvature)
    if not pick - 1 <= found <= pick + 1:
        raise CodeError(f"the vertex at code {found:.3f} lies beyond codes {pick - 1} to {pick + 1}, an extrapolation")
    return found
