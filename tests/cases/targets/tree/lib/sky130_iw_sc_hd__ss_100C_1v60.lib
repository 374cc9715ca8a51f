library (sky130_iw_sc_hd__ss_100C_1v60) {
  cell ("sky130_iw_sc_hd__a_1") {
  }
  cell ("sky130_iw_sc_hd__b_1") {
  }
  cell ("sky130_iw_sc_hd__c_1") {
  }
}
