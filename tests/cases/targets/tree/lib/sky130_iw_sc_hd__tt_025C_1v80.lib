library (sky130_iw_sc_hd__tt_025C_1v80) {
  cell ("sky130_iw_sc_hd__a_1") {
  }
  cell ("sky130_iw_sc_hd__b_1") {
  }
  cell ("sky130_iw_sc_hd__c_1") {
  }
}
