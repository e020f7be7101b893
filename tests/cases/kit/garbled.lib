library (garbled) {
  nom_voltage : 1.8;
  cell ("c1") {
    area 1.25;
  }
}
