# Routing tracks for the controller on the stdcell grid: 0.48 um in x and 0.42 um in y on
# Metal1 to Metal5 (the platform's own tracks miss the cells' grid; signoff help closing).
# TopMetal layers are not used for signals (MAX_ROUTING_LAYER is Metal5).
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}
