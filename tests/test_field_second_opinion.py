import numpy as np
import pytest

from dacrel.geometry import field
from dacrel.geometry.record import Geometry

EPSILON0_F_PER_M = 8.8541878128e-12

# minimum-pitch met1 as Magic extracted it
MET1 = Geometry("met1_s0p14", "met1", 0.14, 0.14, (0.9, 0.9, 0.9), (0.0460402, 0.00733129, 0.0460402),
                0.11282, 0.11282, 0.0)


def panels(left, bottom, width, thickness, density):
    """Straight panels around one rectangle, graded towards its corners."""
    corners = [(left, bottom), (left + width, bottom), (left + width, bottom + thickness), (left, bottom + thickness)]
    starts, ends = [], []
    for (ax, az), (bx, bz) in zip(corners, corners[1:] + corners[:1]):
        count = max(4, round(density * np.hypot(bx - ax, bz - az) / min(width, thickness)))
        share = 0.5 * (1.0 - np.cos(np.linspace(0.0, np.pi, count + 1)))
        for a, b in zip(share[:-1], share[1:]):
            starts.append((ax + a * (bx - ax), az + a * (bz - az)))
            ends.append((ax + b * (bx - ax), az + b * (bz - az)))
    return np.array(starts), np.array(ends)


def boundary_element_maxwell(section, density=6):
    """Maxwell matrix (fF/um) of the conductors over an image plane, open above and to the sides.

    Line charges on flat panels with collocation at panel centres; the plane is
    an image. This shares nothing with the finite-difference solve but the
    cross-section.
    """
    eps = EPSILON0_F_PER_M * section.relative_permittivity
    parts = [panels(left * 1e-6, section.height_um * 1e-6, (right - left) * 1e-6, section.thickness_um * 1e-6,
                    density) for left, right in section.edges_um()]
    starts = np.vstack([part[0] for part in parts])
    ends = np.vstack([part[1] for part in parts])
    owner = np.concatenate([np.full(len(part[0]), index) for index, part in enumerate(parts)])
    centres = 0.5 * (starts + ends)
    lengths = np.hypot(*(ends - starts).T)

    nodes, weights = np.polynomial.legendre.leggauss(16)
    share = 0.5 * (nodes + 1.0)
    points = starts[None, :, None, :] + share[None, None, :, None] * (ends - starts)[None, :, None, :]

    def log_integral(mirror):
        distance = np.linalg.norm(centres[:, None, None, :] - points * np.array([1.0, mirror]), axis=-1)
        return np.einsum("ijk,k->ij", np.log(distance), weights) * lengths[None, :] / 2.0

    direct = log_integral(1.0)
    np.fill_diagonal(direct, lengths * (np.log(lengths / 2.0) - 1.0))
    potential = -(direct - log_integral(-1.0)) / (2.0 * np.pi * eps)

    count = len(parts)
    charges = np.linalg.solve(potential, (owner[:, None] == np.arange(count)[None, :]).astype(float))
    charges *= lengths[:, None]
    matrix = np.array([[charges[owner == j, k].sum() for k in range(count)] for j in range(count)])
    return matrix * 1e9


@pytest.fixture(scope="module")
def solves():
    section = field.cross_section(MET1)
    return field.terms(field.settled_matrix(section)[0]), field.terms(boundary_element_maxwell(section))


def test_boundary_elements_settle_with_panel_density():
    section = field.cross_section(MET1)
    coarse, fine = boundary_element_maxwell(section, 6), boundary_element_maxwell(section, 12)
    assert np.max(np.abs(fine - coarse) / np.abs(fine).max()) < 0.002


def test_second_neighbour_ratio_agrees_with_boundary_elements(solves):
    (_, difference), (_, elements) = solves
    assert difference[(1, 3)] / difference[(1, 2)] == pytest.approx(elements[(1, 3)] / elements[(1, 2)], rel=0.03)


def test_coupling_and_ground_terms_agree_with_boundary_elements(solves):
    (ground, coupling), (element_ground, element_coupling) = solves
    assert coupling[(1, 2)] == pytest.approx(element_coupling[(1, 2)], rel=0.02)
    assert ground == pytest.approx(element_ground, rel=0.03)
