# Generates doc/xo_ctrl_layout.png from the routed GDS of the flow bench.
# Usage: $PYTHON_EXE scripts/xo_ctrl_png.py GDS PNG [WIDTH_PX], from the project's root.
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from layout_png import save_picture  # noqa: E402

# implants, wells and markers hide the routing
HIDDEN = {(64, 16), (64, 20), (64, 59), (65, 44), (66, 44), (81, 4), (93, 44), (94, 20), (95, 20), (235, 4)}


def main():
    gds, png = sys.argv[1], sys.argv[2]
    width = int(sys.argv[3]) if len(sys.argv) > 3 else 560
    save_picture(gds, png, width, HIDDEN, texts=False)


if __name__ == "__main__":
    main()
