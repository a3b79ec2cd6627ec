# BEARF layout layers and primitives
import klayout.db as db

# GDS layer and datatype pairs of sky130A
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
VIA4 = (71, 44)
MET5 = (72, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
BOUNDARY = (235, 4)
LABEL = {LI: (67, 5), MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5), MET5: (72, 5)}

# Contact and via sizes (um)
CONTACT = 0.17

# Reach of an npc window from a poly licon's center (um): the kit's 0.1 um
# enclosure of the licon exactly, so that a licon 0.19 um from diffusion leaves
# its npc 0.09 um from the gate, the kit's least spacing of npc to a gate
NPC_REACH = CONTACT / 2 + 0.1


def nm(value):
    # Convert um to database units on the 5 nm grid
    return int(round(value * 200)) * 5


class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def box(self, layer, x0, y0, x1, y1):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1))))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        index = self.layout.layer(*LABEL[layer])
        self.cell.shapes(index).insert(db.Text(text, db.Trans(db.Vector(nm(x), nm(y)))))

    # Draw a diffusion contact with an li pad taller than wide
    def diff_contact(self, x, y):
        self.square(LICON, x, y, CONTACT)
        self.box(LI, x - 0.085, y - 0.165, x + 0.085, y + 0.165)

    # Draw a poly contact with its poly pad, li pad and npc window
    def poly_contact(self, x, y, npc=True, wide=False):
        across, along = (0.165, 0.085) if wide else (0.085, 0.165)
        self.square(LICON, x, y, CONTACT)
        poly_x, poly_y = max(across, 0.135), max(along, 0.135)
        self.box(POLY, x - poly_x, y - poly_y, x + poly_x, y + poly_y)
        self.box(LI, x - across, y - along, x + across, y + along)
        if npc:
            self.box(NPC, x - NPC_REACH, y - NPC_REACH, x + NPC_REACH, y + NPC_REACH)

    # Stack a cut from li to met1
    def mcon(self, x, y):
        self.square(MCON, x, y, CONTACT)

    # Stack a via to met2 on a met1 pad that also holds the mcon below
    def via_pad(self, x, y):
        self.square(VIA, x, y, 0.15)
        self.box(MET1, x - 0.145, y - 0.16, x + 0.145, y + 0.16)
        self.box(MET2, x - 0.13, y - 0.16, x + 0.13, y + 0.16)

    # Stack a via2 from met2 to met3 with both pads
    def via2_pad(self, x, y):
        self.square(VIA2, x, y, 0.2)
        self.box(MET2, x - 0.14, y - 0.185, x + 0.14, y + 0.185)
        self.box(MET3, x - 0.165, y - 0.165, x + 0.165, y + 0.165)

    # Draw a vertical gate across a diffusion, end caps included
    def gate(self, x, length, y0, y1):
        self.box(POLY, x - length / 2, y0, x + length / 2, y1)
