# one figure at two corners, in both orders
set case(corners_ab) {87.5 112.0}
set case(corners_ba) {112.0 87.5}
