# KNIVA review table

The project's own record of the design review of the plan (R1 to R14), with the bench, row
or recorded run that shows each finding's fix, and its status. Figures are from the
schematic (no layout exists yet) and name their run; "closed" means the named run shows
the fix at every corner that run covers, "open" that it does not yet, "not yet built" that
the part that would show it does not exist.

| R | finding | shown by | status |
|---|---|---|---|
