# Painting primitives: the only place that turns (layer, rectangle) into Magic.
# Layers are Magic's sky130A type names (ndiffusion, scntransistor, locali, viali, metal1, ...).

namespace eval vetrama::paint {
    namespace export um rect text_label
}

# um V: returns V as a Magic length string in microns (for box values).
proc vetrama::paint::um {v} {
    return [format "%.3fum" $v]
}

# rect LAYER X0 Y0 X1 Y1: paints one rectangle (um); returns nothing.
proc vetrama::paint::rect {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

# text_label TEXT LAYER X0 Y0 X1 Y1: puts a label on a rectangle of LAYER; returns nothing.
proc vetrama::paint::text_label {text layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    label $text c $layer
}
