library ("header_good") {
    time_unit : "1ns";
    voltage_unit : "1V";
    default_operating_conditions : "ss_n40C_1v28";
    operating_conditions ("ss_n40C_1v28") {
        voltage : 1.2800000000;
        process : 1.0000000000;
        temperature : -40.000000000;
        tree_type : "balanced_tree";
    }
    nom_process : 1.0000000000;
    nom_temperature : -40.000000000;
    nom_voltage : 1.2800000000;
    cell (x) {
