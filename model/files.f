model/jamrel_model.sv
model/jamrel_stage_model.sv
model/jamrel_clkgen_model.sv
model/jamrel_detector_model.sv
model/jamrel_comparator_model.sv
rtl/jamrel_ctrl.sv
