Standby bench stopped on the extracted column
=============================================

Once ``signoff/outread.toml`` named the column's layout, the standby bench at ff_hot stopped
before its transient with an ``.ic`` syntax error, and every other ``.ic`` line was ignored as
naming a missing node. The bench sets the storage nodes of all 256 cells by ``.ic`` on paths of
the schematic, such as ``xdut.xcol0.xcell0.q``. signoff renames such a path to the extracted
net when the drawn cell is the deck's own instance (``xdut.xcell0.q`` becomes
``xdut.xcell0_q`` in the column benches), but not when it sits one level further down, inside
the macro, so the macro's standby deck reached ngspice with names that no longer existed.

The standby stimulus now names the extracted nets (``xdut.xcol0.xcell0_q`` and ``_qb``), which
are the labels of the drawn column's storage nodes, and so does the deck's own probe of the
corner cell. The deck therefore runs on the extracted column only, not with ``--schematic``.
``signoff sim signoff/outread.toml standby --corner ff_hot`` on the extracted column then gave 0.902 uA for the array
and 2.937 uA for the macro, against 0.806 uA and 2.81 uA on the schematic in the CI run before the column was drawn. The drawn devices
carry their junction areas and perimeters from the layout, where the schematic left them to
the model's defaults.
