puffwake — design review table
==============================

Each finding of "puffwake — design review of the plan" (both rounds), of
the second review of the plan (cases SR1 to SR3) and of this work (F1), its
failing case, its severity, the fix (or the reason for none), the test or run that covers it,
and its state. Rows and benches are those of the sign-off configurations
(``signoff/puffwake.toml``, ``signoff/puffwake_core.toml``,
``signoff/puffwake_cross.toml``); "CI" is the whole sign-off inside
``bash .ci/run`` on a clean clone; "BENCH, CORNER" is ``signoff sim
signoff/puffwake.toml BENCH --corner CORNER``. Figures are on the extracted
core unless the row says schematic.

Severity: **high** (a binding row fails or passes by chance), **medium** (a
budget or margin is lost; the row may still pass), **low** (a measurement or
process fault).

State: **shown** (the named run shows the fix), **partly** (the rest is
said), **open** (on ``signoff/pending``), **not built** (the part comes with
a later issue; on ``signoff/pending``).

.. list-table:: Design review of the plan
   :header-rows: 1
   :widths: 5 16 16 6 20 20 17

   * - id
     - finding
     - failing case
     - severity
     - fix
     - test or run
     - state
@@ROWS@@
