# Wire loads

Nothing analog is drawn on ASAP7, so no layout is extracted. In its place every bench that a row
reads runs again at each of its rows' corners with the wire load of every local net doubled, from
0.15 fF to 0.3 fF, and we compare each row's margin with the nominal run. The run is `make wire2x
JOBS=N LABEL="..."` after a `make signoff`, and is not part of CI. The table is written by
`tools/wire_loads.py`; the notes after it are ours.

<!-- wire loads: begin -->
<!-- wire loads: end -->
