# Slice template

GRID = 0.005

# row and site
SITE_NAME = "CoreSite"
SITE_WIDTH = 0.48
TRACK_PITCH_Y = 0.42
TRACKS = 9
ROW_HEIGHT = TRACKS * TRACK_PITCH_Y

# supply rails
RAIL_LAYER = "Metal1"
RAIL_WIDTH = 0.44
VDD_RAIL_Y = ROW_HEIGHT
VSS_RAIL_Y = 0.0

# wells and implants
NWELL_BOTTOM = 1.75
NWELL_TOP_OVERHANG = 0.39
NWELL_SIDE_OVERHANG = 0.24
PSD_BOTTOM = 1.76
PSD_TOP = 3.60
PSD_SIDE_OVERHANG = 0.07
TAP_PSD_REACH = 0.18

# device bands
NMOS_ACTIV_FROM_VSS = 0.48

# taps
TAP_PITCH_SITES = 48
TAPLESS_MAX_SITES = 46
TAP_REACH = 12.0
RAIL_CONTACT_X0 = 0.16
RAIL_CONTACT_PITCH = SITE_WIDTH

# signal pins
PIN_LAYER = "Metal2"
PIN_WIDTH = 0.20
ACCESS_LAYER = "Metal3"
ACCESS_ROWS = tuple(range(1, TRACKS))
MIN_ACCESS_POINTS = 2


def snap(value):
    """Round a coordinate to the manufacturing grid."""
    return round(round(value / GRID) * GRID, 4)


def cell_width(sites):
    return snap(sites * SITE_WIDTH)


def nwell_top():
    return snap(ROW_HEIGHT + NWELL_TOP_OVERHANG)


def tap_pitch():
    return snap(TAP_PITCH_SITES * SITE_WIDTH)


def pin_tracks(sites):
    """x of every Metal2 track a pin of a cell this many sites wide may use."""
    return [snap(k * SITE_WIDTH) for k in range(1, sites)]


def access_rows():
    """y of every Metal3 row on which a pin may be reached."""
    return [snap(j * TRACK_PITCH_Y) for j in ACCESS_ROWS]


def rail_contact_xs(width, cut):
    """Left edges of the contacts that a tap puts on a rail's centre line."""
    xs, k = [], 0
    while snap(RAIL_CONTACT_X0 + k * RAIL_CONTACT_PITCH) + cut <= width:
        xs.append(snap(RAIL_CONTACT_X0 + k * RAIL_CONTACT_PITCH))
        k += 1
    return xs
