"""2-D Laplace solve of parallel lines over the substrate, for the terms Magic cannot give.

The cross-section holds N rectangular conductors side by side in one dielectric, above a
grounded plane (the substrate) and inside a grounded box whose sides and lid sit a fixed
margin away from the conductors. The lid can instead be brought down to a given height, where
it stands for dense orthogonal routing on the metal layer above. We solve Laplace's equation by
finite volumes on a graded rectangular grid, once with each conductor at 1 V and the others at
0 V, and read the Maxwell capacitance matrix per unit length from the net flux out of every
conductor.
"""

from dataclasses import dataclass

import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.linalg import splu

from dacrel.geometry import tech
from dacrel.geometry.table import LAYER_ABOVE

EPSILON0_FF_PER_UM = 8.8541878128e-3

# grid: cells across the smallest feature at refinement 0, and how steps grow away from edges
BASE_CELLS = 4
GROWTH = 1.2
LARGEST_STEP_UM = 2.0

# refinement and box
START_REFINEMENT = 0
DOUBLINGS = 4
SETTLED = 0.01
BOX_MARGIN_UM = 40.0

# asymmetry allowed for round-off, relative to the largest diagonal term
SYMMETRY_TOLERANCE = 1e-9


class FieldError(RuntimeError):
    pass


@dataclass(frozen=True)
class CrossSection:
    widths_um: tuple
    spacings_um: tuple
    height_um: float
    thickness_um: float
    relative_permittivity: float
    box_margin_um: float = BOX_MARGIN_UM
    plane_above_um: float = None

    def __post_init__(self):
        if len(self.widths_um) < 1 or len(self.spacings_um) != len(self.widths_um) - 1:
            raise FieldError(f"{len(self.widths_um)} conductors need {max(len(self.widths_um) - 1, 0)} "
                             f"spacings, not {len(self.spacings_um)}")
        sizes = (*self.widths_um, *self.spacings_um, self.height_um, self.thickness_um,
                 self.relative_permittivity, self.box_margin_um)
        if not all(np.isfinite(size) and size > 0 for size in sizes):
            raise FieldError(f"every size and the permittivity must be finite and above zero ({self})")
        if self.plane_above_um is not None:
            top = self.height_um + self.thickness_um
            if not (np.isfinite(self.plane_above_um) and self.plane_above_um > top):
                raise FieldError(f"the plane above must lie above the conductors' top at {top} um, "
                                 f"not at {self.plane_above_um} um")

    @property
    def lid_um(self):
        """Height of the grounded lid: the plane above where there is one, else the box's."""
        if self.plane_above_um is not None:
            return self.plane_above_um
        return self.height_um + self.thickness_um + self.box_margin_um

    def edges_um(self):
        """Left and right edge of every conductor, the first starting at zero."""
        edges = []
        left = 0.0
        for index, width in enumerate(self.widths_um):
            edges.append((left, left + width))
            if index < len(self.spacings_um):
                left += width + self.spacings_um[index]
        return edges


def relative_permittivity(layer, path=None):
    """Effective relative permittivity below the layer, from its area capacitance and height.

    Magic's technology file carries no permittivity. Its area capacitance to the substrate is a
    parallel plate across the layer's height, so eps_r = C_area h / eps0 is the one dielectric
    that gives the same plate (4.01 for met1 and 3.96 for met2 in sky130A).
    """
    area_ff_per_um2 = tech.area_cap_af_per_um2(layer, path) / 1000.0
    height, _ = tech.layer_height_um(layer, path)
    return area_ff_per_um2 * height / EPSILON0_FF_PER_UM


def cross_section(geometry, lines=3, box_margin_um=BOX_MARGIN_UM, path=None, covered=False):
    """Cross-section of a record geometry, with height, thickness and dielectric from the tech file.

    With `covered`, a grounded plane lies at the bottom of the next metal layer up.
    """
    plane = None
    if covered:
        if geometry.layer not in LAYER_ABOVE:
            raise FieldError(f"no metal layer above {geometry.layer} is known")
        plane, _ = tech.layer_height_um(LAYER_ABOVE[geometry.layer], path)
    height, thickness = tech.layer_height_um(geometry.layer, path)
    return CrossSection(
        widths_um=(geometry.width_um,) * lines,
        spacings_um=(geometry.spacing_um,) * (lines - 1),
        height_um=height,
        thickness_um=thickness,
        relative_permittivity=relative_permittivity(geometry.layer, path),
        box_margin_um=box_margin_um,
        plane_above_um=plane,
    )


def graded_axis(breaks, fine, coarse, growth=GROWTH, largest=LARGEST_STEP_UM):
    """Grid lines through every break, with steps of `fine` at each break growing by `growth`.

    Breaks in `coarse` (the box walls) need no fine step. Steps never exceed `largest`. Each
    interval is cut into equal parts of the stretched coordinate, the integral of one over the
    wanted step, so the steps change smoothly and every break is a grid line.
    """
    points = [breaks[0]]
    for left, right in zip(breaks[:-1], breaks[1:]):
        length = right - left
        left_step = largest if left in coarse else fine
        right_step = largest if right in coarse else fine
        near = np.geomspace(fine / 100, length, 2000)
        samples = np.unique(np.clip(np.concatenate(
            [np.linspace(left, right, 2001), left + near, right - near]), left, right))
        wanted = np.minimum.reduce([
            np.full_like(samples, largest),
            left_step + (growth - 1.0) * (samples - left),
            right_step + (growth - 1.0) * (right - samples),
        ])
        inverse = 1.0 / wanted
        stretched = np.concatenate(([0.0], np.cumsum(np.diff(samples) * 0.5 * (inverse[1:] + inverse[:-1]))))
        cells = max(1, int(np.ceil(stretched[-1] - 1e-9)))
        points.extend(np.interp(np.arange(1, cells) * stretched[-1] / cells, stretched, samples))
        points.append(right)
    return np.array(points)


def grid(section, refinement, growth=GROWTH, largest=LARGEST_STEP_UM):
    """x and y grid lines of the cross-section at one refinement level."""
    bottom = section.height_um
    top = bottom + section.thickness_um
    lid = section.lid_um
    gaps = () if section.plane_above_um is None else (lid - top,)
    smallest = min(*section.widths_um, *section.spacings_um, section.height_um, section.thickness_um, *gaps)
    fine = smallest / (BASE_CELLS * 2 ** refinement)

    edges = section.edges_um()
    left = edges[0][0] - section.box_margin_um
    right = edges[-1][1] + section.box_margin_um
    x_breaks = [left] + [value for edge in edges for value in edge] + [right]
    x = graded_axis(x_breaks, fine, {left, right}, growth, largest)

    # A plane above is a conductor surface, so the grid is fine at it as well.
    coarse = {lid} if section.plane_above_um is None else set()
    y = graded_axis([0.0, bottom, top, lid], fine, coarse, growth, largest)
    return x, y


def maxwell_matrix(section, refinement=0, growth=GROWTH, largest=LARGEST_STEP_UM):
    """Maxwell capacitance matrix (fF/um) of the conductors at one grid refinement."""
    if refinement < 0:
        raise FieldError(f"refinement {refinement} must be zero or more")
    x, y = grid(section, refinement, growth, largest)
    nx, ny = len(x), len(y)
    index = np.arange(nx * ny).reshape(nx, ny)

    # node kinds: -1 free, 0 grounded (plane, sides and lid), k for conductor k
    kind = np.full((nx, ny), -1)
    kind[0, :] = kind[-1, :] = 0
    kind[:, 0] = kind[:, -1] = 0
    bottom = section.height_um
    top = bottom + section.thickness_um
    rows = (y >= bottom) & (y <= top)
    for number, (left, right) in enumerate(section.edges_um(), start=1):
        columns = (x >= left) & (x <= right)
        kind[np.ix_(columns, rows)] = number

    # edge conductances, each the edge's dual face over its length
    dx, dy = np.diff(x), np.diff(y)
    face_x = np.zeros(nx)
    face_x[:-1] += dx / 2
    face_x[1:] += dx / 2
    face_y = np.zeros(ny)
    face_y[:-1] += dy / 2
    face_y[1:] += dy / 2
    first = np.concatenate([index[:-1, :].ravel(), index[:, :-1].ravel()])
    second = np.concatenate([index[1:, :].ravel(), index[:, 1:].ravel()])
    conductance = np.concatenate([np.outer(1.0 / dx, face_y).ravel(), np.outer(face_x, 1.0 / dy).ravel()])

    size = nx * ny
    diagonal = np.bincount(first, conductance, size) + np.bincount(second, conductance, size)
    laplacian = coo_matrix(
        (np.concatenate([diagonal, -conductance, -conductance]),
         (np.concatenate([np.arange(size), first, second]),
          np.concatenate([np.arange(size), second, first]))),
        shape=(size, size)).tocsr()

    # one factorisation, one solve per driven conductor
    kinds = kind.ravel()
    free = np.flatnonzero(kinds == -1)
    coupled = laplacian[free]
    factor = splu(coupled[:, free].tocsc())
    count = len(section.widths_um)
    charges = np.zeros((count, count))
    for driven in range(count):
        potential = np.zeros(size)
        potential[kinds == driven + 1] = 1.0
        potential[free] = factor.solve(-(coupled @ potential))
        flux = laplacian @ potential
        charges[:, driven] = [flux[kinds == number].sum() for number in range(1, count + 1)]

    return EPSILON0_FF_PER_UM * section.relative_permittivity * charges


def terms(matrix):
    """Ground terms (row sums) and the coupling of each pair of conductors, numbered from 1 (fF/um)."""
    matrix = np.asarray(matrix)
    ground = tuple(matrix.sum(axis=1))
    count = len(matrix)
    coupling = {(row + 1, column + 1): -matrix[row, column]
                for row in range(count) for column in range(row + 1, count)}
    return ground, coupling


def largest_change(previous, latest):
    """Largest relative change of a ground or coupling term between two Maxwell matrices."""
    old_ground, old_coupling = terms(previous)
    new_ground, new_coupling = terms(latest)
    old = (*old_ground, *old_coupling.values())
    new = (*new_ground, *new_coupling.values())
    return max(abs(after / before - 1.0) for before, after in zip(old, new))


def settled_matrix(section, start=START_REFINEMENT, doublings=DOUBLINGS, settled=SETTLED):
    """Maxwell matrix once a grid doubling moves no ground or coupling term by `settled` or more.

    Returns the last matrix and the (refinement, matrix) pairs the solve went through. A solve
    still moving after the last doubling is an error that reports its last two matrices.
    """
    if doublings < 1:
        raise FieldError(f"a settled solve needs at least one doubling, not {doublings}")
    history = [(start, maxwell_matrix(section, start))]
    for refinement in range(start + 1, start + doublings + 1):
        history.append((refinement, maxwell_matrix(section, refinement)))
        if largest_change(history[-2][1], history[-1][1]) < settled:
            return history[-1][1], history
    raise FieldError(f"the field solve moved by {settled:.0%} or more on each of {doublings} doublings "
                     f"from refinement {start}; last two matrices {np.round(history[-2][1], 6).tolist()} "
                     f"and {np.round(history[-1][1], 6).tolist()} fF/um")


def check_maxwell(matrix, tolerance=SYMMETRY_TOLERANCE):
    """Raise FieldError unless the matrix is symmetric, every off-diagonal below zero and every row sum above zero."""
    matrix = np.asarray(matrix, dtype=float)
    if matrix.ndim != 2 or matrix.shape[0] != matrix.shape[1] or not np.all(np.isfinite(matrix)):
        raise FieldError(f"a Maxwell matrix must be square and finite, not {matrix.tolist()}")
    scale = np.abs(np.diag(matrix)).max()
    asymmetry = np.abs(matrix - matrix.T).max()
    if asymmetry > tolerance * scale:
        raise FieldError(f"Maxwell matrix is not symmetric (largest difference {asymmetry:.3g} "
                         f"against {tolerance:.0e} of {scale:.6g}): {matrix.tolist()}")
    off_diagonal = matrix[~np.eye(len(matrix), dtype=bool)]
    if np.any(off_diagonal >= 0):
        raise FieldError(f"Maxwell matrix has an off-diagonal term of zero or more: {matrix.tolist()}")
    if np.any(matrix.sum(axis=1) <= 0):
        raise FieldError(f"Maxwell matrix has a row sum of zero or less: {matrix.tolist()}")
