# Crossings

The sign-off corners pair slow transistors with a hot, low supply and slow passives, and fast ones
with a cold, high supply and fast passives. Silicon can sit between them, so we run each block's
shortest bench once at four crossings of the specification's ranges. The run is `make crossings
JOBS=N` and is not part of CI. The table and the list of failed runs are written by
`tools/crossings.py`; the notes after them are ours.

<!-- crossings: begin -->
<!-- crossings: end -->
