import numpy as np
from laygo2.object.grid import CircularMapping as CM
from laygo2.object.grid import CircularMappingArray as CMA
from laygo2.object.grid import OneDimGrid, PlacementGrid, RoutingGrid

PLACE_PITCH = 10        # nm; every template box is a multiple of it

STUB_WIDTH = 260        # met1, via1 landing without a pad
TRACK_WIDTH = 300       # met2, via2 landing with 0.05 um each side
TRACK_PITCH = 480
TRACK_EXTENSION = 185   # past the last via, covers the via2 met2 pad
STUB_EXTENSION = 160    # past the via centre, 0.075 + 0.085
TRUNK_WIDTH = 400       # met3
TRUNK_PITCH = 800
TRUNK_STUB = 400        # half length of a trunk with a single track


def placement_grid():
    gx = OneDimGrid(name="place_x", scope=[0, PLACE_PITCH], elements=[0])
    gy = OneDimGrid(name="place_y", scope=[0, PLACE_PITCH], elements=[0])
    return PlacementGrid(name="place", vgrid=gx, hgrid=gy)


def _axis(name, positions):
    elements = sorted({int(p) for p in positions})
    if elements[0] < 0:
        raise ValueError(f"grid {name} has a negative coordinate {elements[0]}")
    return OneDimGrid(name=name, scope=[0, elements[-1] + 1000], elements=elements)


def _routing(name, xs, ys, vlayer, hlayer, vwidth, hwidth, vext, hext, via, vext0=None):
    vgrid, hgrid = _axis(f"{name}_x", xs), _axis(f"{name}_y", ys)
    return RoutingGrid(
        name=name,
        vgrid=vgrid,
        hgrid=hgrid,
        vwidth=CM([vwidth]),
        hwidth=CM([hwidth]),
        vextension=CM([vext]),
        hextension=CM([hext]),
        vlayer=CM([[vlayer, "drawing"]], dtype=object),
        hlayer=CM([[hlayer, "drawing"]], dtype=object),
        pin_vlayer=CM([[vlayer, "pin"]], dtype=object),
        pin_hlayer=CM([[hlayer, "pin"]], dtype=object),
        viamap=CMA(elements=np.array([[via]], dtype=object), dtype=object),
        primary_grid="vertical",
        vextension0=CM([vext0 if vext0 is not None else vext]),
        hextension0=CM([hext]),
    )


def row_grid(name, xs, ys, via1_template):
    """met1 stubs on x, met2 tracks on y, via1 where they meet."""
    return _routing(name, xs, ys, "met1", "met2", STUB_WIDTH, TRACK_WIDTH,
                    STUB_EXTENSION, TRACK_EXTENSION, via1_template)


def trunk_grid(xs, ys, via2_template):
    """met3 trunks on x, met2 tracks on y, via2 where they meet."""
    return _routing("trunk", xs, ys, "met3", "met2", TRUNK_WIDTH, TRACK_WIDTH,
                    TRUNK_WIDTH // 2, TRACK_EXTENSION, via2_template, vext0=TRUNK_STUB)


def index(grid_axis, value):
    """Grid index of a coordinate that is one of the axis elements."""
    elements = list(grid_axis.elements)
    return elements.index(int(value))
