library ("header_no_operating_conditions") {
    time_unit : "1ns";
    voltage_unit : "1V";
    default_operating_conditions : "tt_025C_1v80";
    nom_process : 1.0000000000;
    nom_temperature : 25.000000000;
    nom_voltage : 1.8000000000;
    cell (x) {
