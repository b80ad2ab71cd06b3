"""Cell template of the jetsam-divider library

Every dimension is in micrometres, with the lower-left corner of the cell at the origin.
"""

# grid
DBU = 0.001
GRID = 0.005

# outline
HEIGHT = 15.12
PITCH = 0.48

# supply rails on Metal1, full cell width
VSS_RAIL = (0.00, 0.90)
VDD_RAIL = (14.22, 15.12)

# Metal3 shadows over both rails, strapped by Via1 and Via2 stacks
SHADOW_LAYER = "Metal3"
STACK_GAP_MAX = 4.8
STACK_EDGE_MAX = STACK_GAP_MAX / 2
STACK_PITCH = 4.32
STACK_EDGE = 0.96
STACK_PAD = (0.40, 0.74)
STACK_VIA_OFFSETS = (-0.225, 0.225)

# tap strips under the rails
PTAP_ACTIV = (0.27, 0.63)
NTAP_ACTIV = (14.49, 14.85)
TAP_PSD = (0.00, 0.90)
TAP_CONT_PITCH = 0.48
TAP_CONT_OFFSET = 0.24
TAP_INSET = 0.24

# NWell band, drawn at least this wide at both side edges
NWELL_BAND = (8.40, 15.12)
NWELL_EDGE_WIDTH = 0.62

# tail-bias track (VBN) on Metal3 track 6
BIAS_NET = "VBN"
BIAS_TRACK_LAYER = "Metal3"
BIAS_TRACK_Y = 2.52
BIAS_TRACK_WIDTH = 0.30
BIAS_TRACK = (BIAS_TRACK_Y - BIAS_TRACK_WIDTH / 2, BIAS_TRACK_Y + BIAS_TRACK_WIDTH / 2)

# signal pins on vertical Metal2 tracks
PIN_LAYER = "Metal2"
PIN_TRACK_OFFSET = 0.24
PIN_WIDTH = 0.26
PIN_SPAN = (3.0, 12.0)
PIN_MIN_HEIGHT = 1.0

# side keep-out: rails, taps, NWell band, tap pSD and the bias track only
SIDE_KEEPOUT = 0.48

# slice interconnect, free over every cell
SLICE_METAL3 = (3.78, 12.60)
CELL_METALS = ("Metal1", "Metal2", "Metal3")


def pin_track_x(k):
    """Centre of Metal2 pin track k"""
    return round(PIN_TRACK_OFFSET + PITCH * k, 3)


def pin_tracks(width):
    """Pin tracks that clear the side keep-out of a cell of this width"""
    count = round(width / PITCH)
    return list(range(1, count - 1))


def snap_width(width):
    """Smallest legal cell width that holds this much"""
    steps = -(-round(width * 1000) // round(PITCH * 1000))
    return round(steps * PITCH, 3)


def axial_width(inner):
    """Smallest legal width that holds inner between the side keep-outs, with an even count of pitches so that
    two pin tracks straddle the axis"""
    width = snap_width(inner + 2 * SIDE_KEEPOUT)
    if round(width / PITCH) % 2:
        width = round(width + PITCH, 3)
    return width


def stack_positions(width):
    """Centres of the rail via stacks for a cell of this width"""
    span = width - 2 * STACK_EDGE
    if span <= 0:
        return [round(width / 2, 3)]
    gaps = -(-round(span * 1000) // round(STACK_PITCH * 1000))
    step = span / gaps
    return [round(round((STACK_EDGE + i * step) / GRID) * GRID, 3) for i in range(gaps + 1)]
