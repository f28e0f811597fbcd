library ("header_missing_nom_voltage") {
    time_unit : "1ns";
    voltage_unit : "1V";
    operating_conditions ("ff_100C_1v65") {
        voltage : 1.6500000000;
        process : 1.0000000000;
        temperature : 100.00000000;
        tree_type : "balanced_tree";
    }
    nom_process : 1.0000000000;
    nom_temperature : 100.00000000;
    cell (x) {
