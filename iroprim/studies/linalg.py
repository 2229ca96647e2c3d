"""A small dense linear solve, for the sizing study's nodal networks and
the wake measure's fit of a tone."""

from __future__ import annotations


class SingularError(ValueError):
    pass


def solve(matrix: list[list], rhs: list) -> list:
    """x with matrix x = rhs, by Gaussian elimination with partial pivoting,
    real or complex; a pivot under 1e-30 raises SingularError."""
    size = len(rhs)
    a = [row[:] + [value] for row, value in zip(matrix, rhs)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(a[row][column]))
        if abs(a[pivot][column]) < 1e-30:
            raise SingularError(f"the system is singular at column {column}")
        a[column], a[pivot] = a[pivot], a[column]
        for row in range(column + 1, size):
            factor = a[row][column] / a[column][column]
            for j in range(column, size + 1):
                a[row][j] -= factor * a[column][j]
    x = [0 * rhs[0]] * size
    for row in reversed(range(size)):
        x[row] = (a[row][size] - sum(a[row][j] * x[j] for j in range(row + 1, size))) / a[row][row]
    return x
