# Widths, spacings and enclosures that our own paint uses around the kit's generators, each
# with the sky130 rule that it keeps (the kit's periphery rules, as Magic's full deck names them).

# DEVICES IN A ROW
DEVICE_GAP = 0.62          # diffusion to diffusion: diff/tap.3 0.27, and lvtn.2 0.38 over each side's 0.11 enclosure
MODEL_GAP = 1.0            # between devices of two models: lvtn.3a and hvtp spacing to a gate of the other kind
SPLIT_BELOW_L = 0.25       # below this L the generator puts alternate gate contacts under the row (poly.2 0.21 between 0.33 pads)
UNLIKE_GAP = 1.0           # devices of unlike W and L: DEVICE_GAP with margin, their pads at other heights
ROW_PAD_GAP = 1.0          # gate pads of one row to those of the row above: poly.2 0.21 and met1.2 0.14 with margin

# TRACKS AND VIAS
TRACK = 0.4                # met2 track height, over met2.1 0.14 and via1's met2 enclosure
SUPPLY_TRACK = 0.8         # VDD and VSS tracks, for the worst supply current
TRACK_SPACE = 0.3          # met2.2 0.14, with room for via1's met1 pads on either side
GATE_GAP = 0.35            # gate pad top to the first gate track: met1.2 0.14 between pad and via1 pads
SOURCE_GAP = 0.6           # lowest diffusion or dummy pad to the first drain or source track
ROW_SPACE = 0.7            # last track of one row to the first of the next
STRIPE_OVERLAP = 0.2       # our met1 over the generator's terminal stripe
VERTICAL = 0.26            # met1 from a gate bar or a resistor head to its track, met1.1 0.14
VIA1_MET1 = (0.36, 0.26)   # via1 0.15 with met1 enclosure 0.085 on two sides (via.5a)
VIA1_MET2 = (0.26, 0.36)   # met2 enclosure 0.085 on two sides (via.4a)
VIA1 = 0.26                # Magic's via1 contact, drawn as via plus enclosure
VIA2_MET2 = (0.28, 0.38)
VIA2_MET3 = (0.38, 0.33)
VIA2 = 0.28
VIA3 = 0.32                # via3 0.2 with met3 enclosure 0.06 (via3.4)
VIA3_METAL = 0.4           # met3.1 and met4.1 0.3, with the via's enclosures
TRACK_END = 0.25           # met2 past the last via on a track
FIRST_TRACK_DEPTH = 0.55   # first met2 track's centre under the diffusion top: met2.2 0.14 from the gate-pad track
RING_TO_TRACK = 0.4        # ring's inner edge to the nearest met2 track, its via1 pads clear of the ring's met1 (met1.2)

# RISERS
RISER = 0.4                # met3.1 0.3
SUPPLY_RISER = 2.0
RISER_SPACE = 0.6          # met3.2 0.3, doubled so that via2 pads of neighbours clear
RISER_END = 0.3

# GUARD RINGS
RING_BAND = 0.6            # tap band with licon, li and met1 on its centre line
RING_METAL = 0.33          # li1 and met1 bands over the tap: li.1 0.17 and met1.1 0.14 with contact enclosure
RING_CONTACT = 0.17        # licon and mcon strips, split by Magic into squares at their pitch
RING_CONTACT_INSET = 0.2   # contact strips stop short of the corners
RING_CLEARANCE = 0.8       # ring to any diffusion or track: diff/tap.9 and nsd/psd spacing across the ring
NWELL_OVER_RING = 0.4      # nwell past an N+ ring: nwell.5 0.18 with margin for LU.3
GROUP_SPACE = 2.5          # ring to ring: nwell.2a 1.27 between the wells grown past two N+ rings
P_RING_TO_NWELL = 1.0      # P+ ring to the nwell over the next N+ ring: diff/tap.11 0.13 with margin

# MIM ARRAYS
MIM_BAR = 0.6              # met4 bar that joins the columns' top plates, met4.1 0.3
MIM_BAR_SPACE = 0.4        # met4.2 0.3 from the generator's bottom-plate strips
CAPM_TO_METAL3 = 1.5       # capm.11 1.34 from a capm to met3 of another net
MIM_SPACE = 2.0            # array to array: capm.2b 1.2 between arrays, met3 and met4 plates apart
BAND_SPACE = 3.0           # output group's ring to the met4 bar over the stacks that hang under it

# RESISTORS
RESISTOR_GAP = 1.0         # cell to cell beside each other; the kit's arrays sit closer, this keeps rpm.2 and poly.2
RESISTOR_CLEARANCE = 1.0   # resistor body to the ring's inner edge: poly.9 0.48 from diffusion and tap
RESISTOR_HEAD_MARGIN = 0.3 # resistor head further in than RING_CLEARANCE, near RESISTOR_CLEARANCE from the ring
RESISTOR_TO_GATE = 1.2     # resistor body to the gate pads of the row above: rpm.3 + rpm.7 0.4 from unrelated poly
RESISTOR_PAD_OVERLAP = 0.5 # our met1 into the resistor's minus pad

# PORTS
SUPPLY_LABEL_INSET = 2.0   # supply labels along the ring, from its left edge
SUPPLY_LABEL = (1.0, 0.2)  # supply label length and height, inside the ring's RING_METAL band
PORT_PAST_RISER = 1.2      # IBIAS label centre past the last riser, outside the risers' via2 pads

# KIT GENERATOR OFFSETS
# Measured on the kit generators' output for sky130A from open_pdks 1.0.493, drawn by Magic 8.3.629, and
# drawn again and compared by tests/test_layout_ffbias.py. A new kit version may move them.
# A one-finger MOS with its gate contact above or below the channel has its diffusion shifted away from it.
SHIFT = {"n": 0.155, "p": 0.18}
PAD = {"n": (0.16, 0.39), "p": (0.205, 0.435)}   # gate pad metal, near and far edge from the diffusion
PAD_INSET = 0.02           # gate pad metal inside each end of the gate
STRIPE = (0.03, 0.26)      # terminal stripe metal from the gate edge
DIFFUSION_END = 0.29       # diffusion past the gate edge
# res_high_po_0p69: metal pad from l/2 - 0.055 to l/2 + 2.05, poly head to l/2 + 2.08
RESISTOR_HEAD = (-0.055, 2.05, 2.08)
RESISTOR_HALF_WIDTH = 0.345
RESISTOR_PAD_HALF_WIDTH = 0.295

# FFOTA FLOORPLAN
RESISTOR_GROUP_GAP = 2.0   # between segments of two resistor models: xhrpm and rpm implants apart
TRACK_SHARE = 1.0          # two nets on one track height where their spans are this far apart
MIM_ROWS = 14              # units a column, so that Cx hangs beside the rows under the output group
MIM_STUB = 0.52            # met4 from a column's top plate down to the bar, as the generator's own stubs
MIM_RISER_REACH = 1.0      # bottom plate riser along the met3 sheet's edge
LABEL = 0.4                # label box at a riser's lower end
LATCHUP_REACH = 13.0       # diffusion to the nearest tap: LU.2 and LU.3 15, with margin
RIB_SPACE = 2.2            # rows split by a tap rib: the rib's band and RING_CLEARANCE either side
