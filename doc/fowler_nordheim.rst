Fowler-Nordheim tunnelling element
==================================

The module ``fowler_nordheim`` in ``va/fowler_nordheim.va`` models tunnelling through a gate oxide with the density ``J = 1.15e-6 * E**2 * exp(-2.54e10 / |E|)`` in A/m², after equation 2-1 of J. Killens, "Utilizing Standard CMOS Process Floating Gate Devices for Analog Design", M.S. thesis, Mississippi State University, 2001, Chapter II.
The field is E = V(p,n) / ``tox`` in V/m, and the current is ``area`` times J with the sign of V(p,n). The defaults are ``area = 1e-12`` m² and ``tox = 7.13e-9`` m.
Below 2.54e7 V/m the exponential is already zero in double precision, so the current is set to zero there and the model stays finite at 0 V.
Compile it with ``openvaf va/fowler_nordheim.va -o build/osdi/fowler_nordheim.osdi`` and load it with ``pre_osdi`` in the ``.control`` block or with ``osdi`` in a ``.spiceinit``. A plain ``osdi`` command in ``.control`` runs after the netlist is parsed and the instances are then rejected.
With ``N1 p n fnmodel`` and ``.model fnmodel fowler_nordheim area=1e-12 tox=7.13e-9``, a bench reads the current after ``op`` as ``@n1[ifn]`` in A, and ``@n1[jfn]`` and ``@n1[efield]`` give the density and the field. This also works when the instance is at the top level and its terminals are subcircuit nodes such as ``x1.fg``.
The ten tests in ``tests/test_fowler_nordheim.py`` passed with ngspice 45 in under a second. A field of 6.4 MV/cm gave 2.735e-6 A/m², 10 V over 7.13 nm gave 3.086e4 A/m², a reversed voltage gave the negated current, twice the area gave twice the current, ``@n1[ifn]`` matched the series 0 V source, and missing, text and truncated ``.osdi`` files made the bench helper raise.
