// Fowler-Nordheim tunnelling through a gate oxide

`include "disciplines.vams"

module fowler_nordheim(p, n);
    inout p, n;
    electrical p, n;

    (* desc = "tunnelling area", units = "m^2" *) parameter real area = 1e-12 from (0:inf);
    (* desc = "oxide thickness", units = "m" *) parameter real tox = 7.13e-9 from (0:inf);

    // Emission constants
    localparam real coef_a = 1.15e-6;
    localparam real coef_b = 2.54e10;

    // Below coef_b / 1000 the exp term is exactly zero in double precision, so the
    // current is set to zero there. This keeps the division finite at V = 0.
    localparam real field_floor = coef_b / 1000.0;

    // Operating-point outputs
    (* desc = "oxide field", units = "V/m" *) real efield;
    (* desc = "tunnelling current density", units = "A/m^2" *) real jfn;
    (* desc = "tunnelling current", units = "A" *) real ifn;

    analog begin
        efield = V(p, n) / tox;

        if (abs(efield) > field_floor)
            jfn = coef_a * efield * abs(efield) * exp(-coef_b / abs(efield));
        else
            jfn = 0.0;

        ifn = area * jfn;
        I(p, n) <+ ifn;
    end
endmodule
