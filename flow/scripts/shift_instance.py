# klayout -b -r shift_instance.py -rd input=GDS -rd output=GDS -rd master=CELL -rd dx=UM
# Damage for make test: writes a copy of the merged GDS in which the instance of MASTER
# nearest the block's centre is shifted by DX um in x. Prints "shifted INST_MASTER at (X, Y)
# by DX um" (the instance's origin before the shift, um).
import pya

ly = pya.Layout()
ly.read(input)
top = ly.top_cell()
target = ly.cell_by_name(master)
if target is None or target >= 4294967295:
    raise SystemExit(f"vetrama: {master}: not in {input}")
centre = top.bbox().center()
best = None
for inst in top.each_inst():
    if inst.cell_index == target:
        d = inst.bbox().center().distance(centre)
        if best is None or d < best[0]:
            best = (d, inst)
if best is None:
    raise SystemExit(f"vetrama: {master}: no instance in {input}")
inst = best[1]
t = inst.dcplx_trans
print(f"shifted {master} at ({t.disp.x:.3f}, {t.disp.y:.3f}) by {float(dx)} um")
inst.transform(pya.DTrans(float(dx), 0.0))
ly.write(output)
