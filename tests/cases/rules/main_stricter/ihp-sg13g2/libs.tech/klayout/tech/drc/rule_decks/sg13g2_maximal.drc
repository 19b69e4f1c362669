# ======================================================================
# sg13g2_maximal.drc    small extra deck, looser than the main deck
# ======================================================================

def output(*args)
  @output.output(*args)
end

-> do
    NW_c_check.dup
end.().output("NW.c", "Min. NWell enclosure of P+Activ not inside ThickGateOx = 0.31")
-> do
    NW_d_check.dup
end.().output("NW.d", "Min. NWell space to external N+Activ not inside ThickGateOx = 0.31")
-> do
    NW_e_check.dup
end.().output("NW.e", "Min. NWell enclosure of NWell tie surrounded entirely by NWell in N+Activ not inside ThickGateOx = 0.24")
-> do
    [ Activ.ext_enclosed(GatPoly, 0.18.um),
      GatPoly.inside(Activ)
    ].each { |result| result.output("Gat.c", "Min. GatPoly extension over Activ (end cap) = 0.18") }
end.()
-> do
    Gat_e_check.dup
end.().output("Gat.e", "Min. GatPoly area (µm²) = 0.09")
-> do
    pSD_c_check.dup
end.().output("pSD.c", "Min. pSD enclosure of P+Activ in NWell = 0.18")
-> do
    pSD_d_check.dup
end.().output("pSD.d", "Min. pSD space to unrelated N+Activ in PWell = 0.18")
-> do
    pSD_i_check.dup
end.().output("pSD.i", "Min. pSD enclosure of PFET gate not inside ThickGateOx = 0.30")
-> do
    pSD_j_check.dup
end.().output("pSD.j", "Min. pSD space to NFET gate not inside ThickGateOx = 0.30")
-> do
    Cnt_b_check.dup
end.().output("Cnt.b", "Min. Cont space = 0.17")
-> do
    Cnt_f_check.dup
end.().output("Cnt.f", "Min. Cont on Activ space to GatPoly = 0.11")
-> do
    M1_c1_check.dup
end.().output("M1.c1", "Min. Metal1 endcap enclosure of Cont (For contacts at Metal1 corners at least one side must be treated as an endcap and for the other sides rule M1.c can be applied.) = 0.05")
-> do
    M1_d_check.dup
end.().output("M1.d", "Min. Metal1 area (µm²) = 0.09")
-> do
    M2_c_check.dup
end.().output("M2.c", "Min. Metal2 enclosure of Via1 = 0.005")
-> do
    M2_c1_check.dup
end.().output("M2.c1", "Min. Metal2 endcap enclosure of Via1 (For vias at Metal2 corners at least one side must be treated as an endcap and for the other sides rule M2.c can be applied.) = 0.05")
-> do
    M2_d_check.dup
end.().output("M2.d", "Min. Metal2 area (µm²) = 0.144")
-> do
    V1_c1_check.dup
end.().output("V1.c1", "Min. Metal1 endcap enclosure of Via1 (For Via1 at Metal1 corners at least one side must be treated as an endcap and for the other sides rule V1.c can be applied.) = 0.05")
-> do
    LU_a_check.dup
end.().output("LU.a", "Max. space from any portion of P+Activ inside NWell to an nSD-NWell tie = 20.00")
-> do
    LU_b_check.dup
end.().output("LU.b", "Max. space from any portion of N+Activ inside PWell to an pSD-PWell tie = 21.00")
-> do
    Gate_not_rectangles.dup
end.().output("Gat.f", "45-degree and 90-degree angles for GatPoly on Activ area are not allowed")
