# ======================================================================
# ihp-sg13g2.drc    small main deck for the rules reader tests
# ======================================================================

if FEOL

  # Rule Act.a: Min. Activ width is 0.15µm
  act_a_value = drc_rules['Act_a'].to_f
  activ_drw.width(act_a_value.um, euclidian).output('Act.a', "Act.a : Min. Activ width: #{act_a_value} µm")

  # Rule Act.b: Min. Activ space or notch is 0.21µm.
  act_b_value = drc_rules['Act_b'].to_f
  activ_drw.space(act_b_value.um, euclidian).output('Act.b', "Act.b : Min. Activ space or notch: #{act_b_value} µm")

  # Rule Gat.a: Min. GatPoly width is 0.13µm
  gat_a_value = drc_rules['Gat_a'].to_f
  gatpoly_drw.width(gat_a_value.um, euclidian).output('Gat.a', "Gat.a : Min. GatPoly width: #{gat_a_value} µm")

  # Rule Gat.b: Min. GatPoly space or notch is 0.18µm.
  gat_b_value = drc_rules['Gat_b'].to_f
  gatpoly_drw.space(gat_b_value.um, euclidian).output('Gat.b', "Gat.b : Min. GatPoly space or notch: #{gat_b_value} µm")

  # Rule Gat.d: Min. GatPoly space to Activ is 0.07µm.
  gat_d_value = drc_rules['Gat_d'].to_f
  gatpoly_drw.sep(gat_d_value.um, euclidian).output('Gat.d', "Gat.d : Min. GatPoly space to Activ: #{gat_d_value} µm")

  # Rule Cnt.a: Min. and max. Cont width is 0.16µm
  cnt_a_value = drc_rules['Cnt_a'].to_f
  cont_drw.without_bbox_width(cnt_a_value.um, euclidian).output('Cnt.a', "Cnt.a : Min. and max. Cont width: #{cnt_a_value} µm")

  # Rule Cnt.b: Min. Cont space is 0.18µm
  cnt_b_value = drc_rules['Cnt_b'].to_f
  cont_drw.space(cnt_b_value.um, euclidian).output('Cnt.b', "Cnt.b : Min. Cont space: #{cnt_b_value} µm")

  # Rule Cnt.c: Min. Activ enclosure of Cont is 0.07 um
  cnt_c_value = drc_rules['Cnt_c'].to_f
  cont_drw.enclosed(cnt_c_value.um, euclidian).output('Cnt.c', "Cnt.c : Min. Activ enclosure of Cont: #{cnt_c_value} µm")

  # Rule Cnt.d: Min. GatPoly enclosure of Cont is 0.07 um
  cnt_d_value = drc_rules['Cnt_d'].to_f
  cont_drw.enclosed(cnt_d_value.um, euclidian).output('Cnt.d', "Cnt.d : Min. GatPoly enclosure of Cont: #{cnt_d_value} µm")

  # Rule Cnt.e: Min. Cont on GatPoly space to Activ is 0.14 um
  cnt_e_value = drc_rules['Cnt_e'].to_f
  cnt_e_l = cont_drw.sep(cnt_e_value.um, euclidian)
  cnt_e_l.output('Cnt.e',
                 "Cnt.e Min. Cont on GatPoly space to Activ #{cnt_e_value} um")

  # Rule Cnt.g1: Min. pSD space to Cont on nSD-Activ is 0.09 um
  cnt_g1_value = drc_rules['Cnt_g1'].to_f
  cont_drw.sep(cnt_g1_value.um, euclidian).output('Cnt.g1', "Cnt.g1 : Min. pSD space to Cont on nSD-Activ: #{cnt_g1_value} µm")

  # Rule Cnt.g2: Min. pSD overlap of Cont on pSD-Activ is 0.09 um
  cnt_g2_value = drc_rules['Cnt_g2'].to_f
  cont_drw.enclosed(cnt_g2_value.um, euclidian).output('Cnt.g2', "Cnt.g2 : Min. pSD overlap of Cont on pSD-Activ: #{cnt_g2_value} µm")

  # Rule M1.a: Min. Metal1 width is 0.16µm
  m1_a_value = drc_rules['M1_a'].to_f
  metal1_drw.width(m1_a_value.um, euclidian).output('M1.a', "M1.a : Min. Metal1 width: #{m1_a_value} µm")

  # Rule M1.b: Min. Metal1 space or notch is 0.18µm
  m1_b_value = drc_rules['M1_b'].to_f
  metal1_drw.space(m1_b_value.um, euclidian).output('M1.b', "M1.b : Min. Metal1 space or notch: #{m1_b_value} µm")

  # Rule M1.e: Min. space of Metal1 lines if, at least one line is wider 
  # than 0.3 µm and the parallel run is more than 1.0 µm is 0.22 um
  m1_e_value = drc_rules['M1_e'].to_f
  m1_e_width = drc_rules['M1_e_w'].to_f / 2
  m1_e_length = drc_rules['M1_e_cr'].to_f
  m1_e_wide = metal1_drw.sized(-1 * m1_e_width.um).sized(m1_e_width.um)
  m1_e_l = metal1_drw.sep(m1_e_wide, m1_e_value.um, projection_limits(m1_e_length.um + 0.001.um, nil))
  m1_e_l.output('M1.e',
                "M1.e Min. space of Metal1 lines if, at least one line is wider than #{m1_e_width} µm and the parallel run is more than #{m1_e_length} µm is #{m1_e_value} um")

  # Rule V1.a: Min. and max. Via1 width is 0.19µm
  v1_a_value = drc_rules['V1_a'].to_f
  via1_drw.without_bbox_width(v1_a_value.um, euclidian).output('V1.a', "V1.a : Min. and max. Via1 width: #{v1_a_value} µm")

  # Rule V1.b: Min. Via1 space is 0.22µm
  v1_b_value = drc_rules['V1_b'].to_f
  via1_drw.space(v1_b_value.um, euclidian).output('V1.b', "V1.b : Min. Via1 space: #{v1_b_value} µm")

  # Rule V1.c: Min. Metal1 enclosure of Via1 is 0.01 um
  v1_c_value = drc_rules['V1_c'].to_f
  via1_drw.enclosed(v1_c_value.um, euclidian).output('V1.c', "V1.c : Min. Metal1 enclosure of Via1: #{v1_c_value} µm")
end

if BEOL
  mets_lay = [metal2_drw, metal3_drw]
  metal_start_index = 2

  mets_lay.each_with_index do |met_lay, index|
    met_no = index + metal_start_index

    # Rule Mn.a: Min. Metaln width is 0.20µm
    mn_a_value = drc_rules['Mn_a'].to_f
    met_lay.width(mn_a_value.um, euclidian).output("M#{met_no}.a", "M#{met_no}.a: Min. Metal#{met_no} width: #{mn_a_value} µm.")

    # Rule Mn.b: Min. Metaln space or notch is 0.21µm
    mn_b_value = drc_rules['Mn_b'].to_f
    met_lay.space(mn_b_value.um, euclidian).output("M#{met_no}.b", "M#{met_no}.b: Min. Metal#{met_no} space or notch: #{mn_b_value} µm.")
  end
end

if FEOL
  lu_b_value = drc_rules['LU_b'].to_f
  lu_b_ptap_sized = ptap.sized(lu_b_value.um)

  # Rule LU.b : Max. space from any portion of N+Activ inside PWell to an pSD-PWell tie is 20.00 um
  lu_b = nact_fet.not_interacting(lu_b_ptap_sized)
  lu_b.output('LU.b',
              "LU.b : Max. space from any portion of N+Activ inside PWell to an pSD-PWell tie is #{lu_b_value} um")
end
