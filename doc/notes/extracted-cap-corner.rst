Extracted capacitors at the cap corner
======================================

The slow and fast corners of the macro select the kit's worst and best capacitance
(``cap = "wcs"`` and ``"bcs"``), which scale every ``cparasitic`` by 1.1 and 0.9 through the
kit's parameter ``cap_cpara``. Magic writes plain capacitors, so the drawn column's RBL,
bitlines and wordlines stayed at their nominal values at ss_cold and ff_hot while the estimated
loads of the slice around them moved. The read at ss_cold was therefore judged with a drawn RBL
10 % lighter than the corner means.

The macro configuration now signs off on the project's own extraction of the column and of the
three-column leaf (the ``extracted`` key of each ``[[cell]]``). ``make pex`` takes Magic's
extraction from ``signoff extract signoff/outread_column.toml`` and ``python3 -m
outread.parasitics`` writes it to ``build/pex`` with ``m={cap_cpara}`` on every capacitor. The
devices and nets are Magic's, so the file matches the schematic, and it holds all of Magic's
capacitance at the nominal corner. ``make generated`` reaches ``make pex``, so the CI path, ``make
typical``, ``corners``, ``check`` and ``model`` build it, and ``make mc`` asks for it too.

Each capacitor is a plain C element with the factor, not a ``cparasitic`` instance. signoff
accepts a wire of the project's extraction only from an element whose name begins with C, and
refuses an X line as "no kit device, resistor or capacitor", while ngspice runs ``cparasitic``
only as a subcircuit. The factor is the one that ``cparasitic`` applies internally, so the
result is the same. It was checked with a 1 pF capacitor charged through 1 kOhm in ngspice: the
time to half the step was 1.234 ns with ``cap_typ``, 1.300 ns with ``cap_wcs`` and 1.170 ns with
``cap_bcs``.

The column configuration keeps Magic's extraction, so its pex check and the ``column`` bench
run on the nominal capacitance. The ``neighbour`` bench gave the same kick at tt on both forms
(17.414 mV), as expected with a factor of 1.
