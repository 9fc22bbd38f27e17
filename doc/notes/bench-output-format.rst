Bench output that the post scripts could not read
=================================================

Two figures came out in a form that was wrong or unreadable.

- The esd deck first wrote its AC data from ``let`` vectors named ``pad`` and ``port2``, while esd_post.py asks for ``v(pad)`` and ``v(port2)``. The reader refuses a name it cannot find, so the post failed with a list of the names that the file holds. The deck now names the vectors ``v(pad)`` and ``v(port2)`` for both networks, so lcd_ac.txt and conv_ac.txt have the same columns.
- diode_cap_ff and pad_cap_ff printed as a complex pair (``741.18,0``), because the AC plot's frequency vector is complex and the capacitance was divided by it. The deck takes ``real(frequency[4])`` for omega, so both print as plain numbers. The values did not change (741.18 fF and 814.85 fF, esd bench at tt on the schematic, `signoff sim signoff/lerret.toml esd --corner tt`).
