# Copies the rppd body (PolyRes, 128/0) to EXTBlock (111/0), which Magic does not write
# and the kit's LVS needs. Run as: klayout -b -r layout/extblock.py -rd src=IN.gds -rd dst=OUT.gds
import pya

layout = pya.Layout()
layout.read(src)
body = layout.find_layer(128, 0)
if body is None:
    raise SystemExit(f"{src}: no rppd body (128/0) to mark")
block = layout.layer(111, 0)
marked = 0
for cell in layout.each_cell():
    for shape in cell.shapes(body).each():
        cell.shapes(block).insert(shape)
        marked += 1
if marked == 0:
    raise SystemExit(f"{src}: no rppd body (128/0) to mark")
layout.write(dst)
print(f"extblock: {marked} rppd bodies marked in {dst}")
