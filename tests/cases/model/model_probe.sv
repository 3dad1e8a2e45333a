// Parameter probe of the stage model

`timescale 1ns / 1ps

module model_probe;
    logic psa = 0, psap = 0, pd = 0, fb = 0, ph_s = 0, ph = 0, strobe = 0;
    logic dac_p = 0, dac_z = 0, dac_n = 0, comp_p, comp_n;
    real vin = 0.0, vout;

    smdac_model stage (.*);

    initial begin
        #1 $display("probe: cs %g p2_residue %g slew %g seed %g", stage.cs, stage.p2_residue, stage.slew, stage.seed);
        $finish;
    end
endmodule
