library ("two_cells") {

    nom_voltage : 2.0000000000;
    cell ("cell_a") {
        area : 5.0;
        cell_leakage_power : 10.000000;
        leakage_power () {
            value : 14.000000;
            when : "A";
        }
    }
    cell ("cell_b") {
        area : 7.5;
        cell_leakage_power : 30.000000;
    }
}
