library ("header_disagreeing_voltage") {
    time_unit : "1ns";
    voltage_unit : "1V";
    operating_conditions ("ff_n40C_1v76") {
        voltage : 1.7600000000;
        process : 1.0000000000;
        temperature : -40.000000000;
        tree_type : "balanced_tree";
    }
    nom_process : 1.0000000000;
    nom_temperature : -40.000000000;
    nom_voltage : 1.6500000000;
    cell (x) {
