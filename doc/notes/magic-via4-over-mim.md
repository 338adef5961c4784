# Magic refuses a via4 on a MIM top plate

The first cut of the capacitor array put the via4 of each unit's top-plate strap in the middle of
the unit. Magic's full rules flagged every one as an overlap of layers that can't overlap between
cells, because the generator draws the MIM contact (mimcc) in the unit's own cell and the parent's
via4 sat on it. Each via4 now sits on a metal4 tab in the 1.6 um gap next to its unit, 6.2 um from
the unit's centre, which also keeps the tab 0.44 um from the next unit's top plate (met4.5b asks
0.4 um next to metal4 wider than 3 um).
