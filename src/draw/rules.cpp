// ----------------------------------------------------------------------------
// rules.cpp: rule table reader
// ----------------------------------------------------------------------------
#include "draw/rules.h"

#include <algorithm>
#include <fstream>
#include <sstream>

#include "netlist/cdl.h"

namespace apsis {

Rules Rules::parse(const std::string& text, const std::string& origin) {
  Rules rules;
  rules.origin_ = origin;
  std::istringstream stream(text);
  std::string line;
  int number = 0;
  while (std::getline(stream, line)) {
    ++number;
    auto hash = line.find('#');
    if (hash != std::string::npos) line = line.substr(0, hash);
    std::istringstream words(line);
    std::string key, value, name, section, extra;
    if (!(words >> key)) continue;
    if (!(words >> value >> name >> section) || (words >> extra))
      throw Error(origin + ":" + std::to_string(number) + ": expected 'name value rule section'");
    Rule rule;
    try {
      std::size_t used = 0;
      rule.value = std::stol(value, &used);
      if (used != value.size()) throw std::invalid_argument(value);
    } catch (const std::exception&) {
      throw Error(origin + ":" + std::to_string(number) + ": not a whole number: '" + value + "'");
    }
    if (rule.value < 0) throw Error(origin + ":" + std::to_string(number) + ": negative value");
    rule.name = name;
    rule.section = section;
    if (rules.table_.count(key)) throw Error(origin + ":" + std::to_string(number) + ": duplicate rule " + key);
    rules.table_[key] = rule;
  }
  return rules;
}

Rules Rules::read(const std::string& path) {
  std::ifstream file(path);
  if (!file) throw Error("cannot read " + path);
  std::stringstream buffer;
  buffer << file.rdbuf();
  return parse(buffer.str(), path);
}

long Rules::area(const std::string& key) const {
  auto found = table_.find(key);
  if (found == table_.end()) throw Error(origin_ + ": missing rule " + key);
  return found->second.value;
}

int Rules::operator[](const std::string& key) const { return static_cast<int>(area(key)); }

Tech::Tech(const Rules& r)
    : rules(r),
      grid(r["grid"]),
      row_height(r["row_height"]),
      site(r["site_width"]),
      rail_width(r["rail_width"]),
      activ_width(r["activ_width"]),
      activ_space(r["activ_space"]),
      activ_drain(r["activ_drain_extension"]),
      gate_length_min(r["gate_length_min"]),
      gate_space(r["gate_space"]),
      gate_extension(r["gate_extension"]),
      gate_activ_space(r["gate_activ_space"]),
      cont(r["cont_size"]),
      cont_space(r["cont_space"]),
      cont_activ(r["cont_activ_enclosure"]),
      cont_poly(r["cont_poly_enclosure"]),
      cont_poly_activ(r["cont_poly_activ_space"]),
      cont_gate(r["cont_gate_space"]),
      m1_width(r["m1_width"]),
      m1_space(r["m1_space"]),
      m1_endcap(r["m1_cont_endcap"]),
      m1_area(r.area("m1_area")),
      via1(r["via1_size"]),
      via1_space(r["via1_space"]),
      via1_m1(r["via1_m1_enclosure"]),
      via1_m1_end(r["via1_m1_endcap"]),
      m2_width(r["m2_width"]),
      m2_space(r["m2_space"]),
      via1_m2(r["via1_m2_enclosure"]),
      via1_m2_end(r["via1_m2_endcap"]),
      m2_area(r.area("m2_area")),
      nwell_bottom(r["nwell_bottom"]),
      nwell_top(r["nwell_top"]),
      nwell_overhang(r["nwell_overhang"]),
      psd_bottom(r["psd_bottom"]),
      psd_top(r["psd_top"]),
      psd_overhang(r["psd_overhang"]),
      psd_tap_half(r["psd_tap_half"]),
      tap_height(r["tap_height"]),
      tap_cont_offset(r["tap_cont_offset"]),
      track_y(r["track_pitch_y"]),
      track_x(r["track_pitch_x"]),
      nwell_activ(r["nwell_activ_enclosure"]),
      nwell_nplus(r["nwell_nplus_space"]),
      psd_activ(r["psd_activ_enclosure"]),
      n_contact_y(r["n_contact_track"]),
      p_contact_y(r["p_contact_track"]),
      gate_contact_y(r["gate_contact_track"]),
      p_activ_top(r["p_activ_top"]),
      activ_area(r.area("activ_area")),
      nwell_tie(r["nwell_tie_enclosure"]),
      nwell_other(r["nwell_space_other_net"]),
      psd_space(r["psd_space"]),
      psd_ntie(r["psd_ntie_space"]),
      psd_gate(r["psd_gate_enclosure"]),
      island_bottom(r["island_bottom"]),
      island_top(r["island_top"]) {}

// Fold limits: an N finger must stay NW.d clear of the well and Cnt.e clear
// of the gate contacts; a P finger must stay NW.c inside the well.
int Tech::max_width_n() const {
  int top = std::min(nwell_bottom - nwell_nplus, gate_contact_y - cont / 2 - cont_poly_activ);
  return (top - n_activ_bottom()) / grid * grid;
}

int Tech::max_width_p() const {
  int bottom = std::max(nwell_bottom + nwell_activ, gate_contact_y + cont / 2 + cont_poly_activ);
  bottom = std::max(bottom, psd_bottom + psd_activ);
  return (p_activ_top - bottom) / grid * grid;
}

}  // namespace apsis
