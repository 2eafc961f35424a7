"""Plane geometry helpers"""


def rectangular_ring(inner_x, inner_y, outer_x, outer_y):
    """Bottom and top at full width, then left and right between them."""
    return [
        (-outer_x, -outer_y, outer_x, -inner_y),
        (-outer_x, inner_y, outer_x, outer_y),
        (-outer_x, -inner_y, -inner_x, inner_y),
        (inner_x, -inner_y, outer_x, inner_y),
    ]
