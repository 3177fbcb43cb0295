// ----------------------------------------------------------------------------
// skeleton.cpp: device geometry and routing terminals
// ----------------------------------------------------------------------------
#include "draw/skeleton.h"

#include <map>

namespace apsis {

namespace {

struct Span {
  long lo, hi;
};

Span channel(const Tech& tech, const Pitch& pitch, const Element& e) {
  bool n = e.row == Row::N;
  long contact_y = n ? tech.n_contact_y : tech.p_contact_y;
  if (pitch.narrow(e)) return {contact_y - e.width / 2, contact_y - e.width / 2 + e.width};
  if (n) return {tech.n_activ_bottom(), tech.n_activ_bottom() + e.width};
  // down to the contact's enclosure first, then up to the template's top
  long top = std::min<long>(tech.p_activ_top, tech.p_contact_reach() + e.width);
  return {top - e.width, top};
}

Span merge(Span a, Span b) { return {std::min(a.lo, b.lo), std::max(a.hi, b.hi)}; }

// Rails, taps, implants and the VDD NWell over the whole width, the NWell
// and the PMOS implant stopping at nwell_end where an island needs room.
void add_template(Skeleton& sk, const Tech& tech, long nwell_end) {
  const long w = sk.width, h = tech.row_height, half_cont = tech.cont / 2;
  sk.shapes.push_back({layers::boundary, 0, 0, w, h, ""});
  if (nwell_end < 0) {
    sk.shapes.push_back({layers::nwell, -tech.nwell_overhang, tech.nwell_bottom, w + tech.nwell_overhang, tech.nwell_top, ""});
    sk.shapes.push_back({layers::psd, -tech.psd_overhang, tech.psd_bottom, w + tech.psd_overhang, tech.psd_top, ""});
  } else {
    long cut_top = tech.island_top + tech.nwell_other;
    sk.shapes.push_back({layers::nwell, -tech.nwell_overhang, tech.nwell_bottom, nwell_end, tech.nwell_top, ""});
    sk.shapes.push_back({layers::nwell, nwell_end, cut_top, w + tech.nwell_overhang, tech.nwell_top, ""});
    sk.shapes.push_back({layers::psd, -tech.psd_overhang, tech.psd_bottom, nwell_end, tech.psd_top, ""});
  }
  sk.shapes.push_back({layers::psd, -tech.psd_overhang, -tech.psd_tap_half, w + tech.psd_overhang, tech.psd_tap_half, ""});
  for (long rail_y : {0L, h}) {
    std::string net = rail_y == 0 ? "VSS" : "VDD";
    sk.shapes.push_back({layers::metal1, 0, rail_y - tech.rail_width / 2, w, rail_y + tech.rail_width / 2, net});
    sk.shapes.push_back({layers::activ, 0, rail_y - tech.tap_height / 2, w, rail_y + tech.tap_height / 2, net});
    for (long cx = tech.tap_cont_offset; cx + half_cont <= w; cx += tech.site)
      sk.shapes.push_back(box(layers::cont, cx, rail_y, half_cont, half_cont, net));
  }
}

long up(long value, long step) { return (value + step - 1) / step * step; }

// The island devices after the rows: fingers under one poly gate with its
// contact on the gate row, source and drain contacts and the well tie on one
// Metal1 strap, and the island's own NWell. The VDD NWell ends NW.b1 short
// of the island, and the cell ends NW.b1 past it, so a neighbour's NWell
// keeps the same distance. Returns where the VDD NWell ends, or -1.
long add_island(Skeleton& sk, const Cell& cell, const Tech& tech) {
  std::vector<const Device*> devices;
  for (const auto& d : cell.devices)
    if (in_island(d)) devices.push_back(&d);
  if (devices.empty()) return -1;
  if (devices.size() > 1) throw Error(cell.name + ": only one device in an NWell island is supported");
  const Device& cap = *devices.front();
  if (cap.drain != cap.source || cap.drain != cap.bulk)
    throw Error(cell.name + ": " + cap.name + " in an island must have drain, source and body on one net");

  const long g = tech.grid, half_cont = tech.cont / 2;
  const std::string& well = cap.bulk;

  // Rows' Activ ends, and the island's left edge from them
  long n_end = 0, p_end = 0;
  for (const auto& r : sk.shapes) {
    if (!(r.layer == layers::activ)) continue;
    long& end = r.y0 >= tech.nwell_bottom ? p_end : n_end;
    end = std::max(end, r.x1);
  }
  long left = up(std::max(n_end + tech.nwell_nplus, p_end + tech.nwell_activ + tech.nwell_other), g);

  // finger height, the pSD gate enclosure keeping pSD.b to the tap strip
  long activ_top = tech.island_top - tech.nwell_activ;
  long activ_floor = std::max<long>(tech.island_bottom + tech.nwell_activ,
                                    tech.psd_tap_half + tech.psd_space + tech.psd_gate);
  long tallest = (activ_top - activ_floor) / g * g;
  long reach = half_cont + tech.cont_activ;
  int fingers = static_cast<int>((cap.width + tallest - 1) / tallest);
  while (fingers <= cap.width / g && (cap.width % fingers != 0 || (cap.width / fingers) % g != 0)) ++fingers;
  long finger = cap.width / fingers;
  if (cap.width % fingers != 0 || finger < 2 * reach)
    throw Error(cell.name + ": " + cap.name + " does not fold into island fingers of " + std::to_string(2 * reach) +
                " to " + std::to_string(tallest) + " nm on the grid");
  long activ_bottom = activ_top - finger;

  // strip: end contact, gate, shared contact, gate, ..., end contact
  long outer = tech.cont_activ + tech.cont + tech.cont_gate;
  long inner = 2 * tech.cont_gate + tech.cont;
  long activ_left = left + tech.nwell_activ;
  long activ_right = activ_left + 2 * outer + fingers * cap.length + (fingers - 1) * inner;
  long contact_y = (activ_bottom + activ_top) / 2 / g * g;
  sk.shapes.push_back({layers::activ, activ_left, activ_bottom, activ_right, activ_top, well});

  long gy = tech.gate_contact_y, pad = tech.gate_pad() / 2;
  long x = activ_left + outer;
  std::vector<long> contacts = {activ_left + outer - tech.cont_gate - half_cont};
  for (int f = 0; f < fingers; ++f) {
    sk.shapes.push_back({layers::poly, x, activ_bottom - tech.gate_extension, x + cap.length, gy + pad, cap.gate});
    x += cap.length;
    contacts.push_back(x + tech.cont_gate + half_cont);
    x += inner;
  }
  long first_gate = activ_left + outer, last_gate = x - inner;
  sk.shapes.push_back({layers::poly, first_gate, gy - pad, last_gate, gy + pad, cap.gate});
  long gate_x = up((first_gate + last_gate) / 2 - g + 1, g);
  sk.shapes.push_back(box(layers::cont, gate_x, gy, half_cont, half_cont, cap.gate));
  sk.terminals.push_back({cap.gate, TerminalKind::Gate, Row::N, gate_x, gy});

  // pSD around the strip and its gates
  sk.shapes.push_back({layers::psd, activ_left - tech.psd_activ, activ_bottom - tech.psd_gate,
                       activ_right + tech.psd_activ, activ_top + tech.psd_gate, ""});

  // well tie beside the strip, outside the pSD
  long tie_left = up(activ_right + tech.psd_activ + tech.psd_ntie, g);
  tie_left = std::max(tie_left, activ_right + tech.activ_space);
  long tie_right = tie_left + std::max(2 * reach, up(tech.activ_area / (2 * reach), g));
  sk.shapes.push_back({layers::activ, tie_left, contact_y - reach, tie_right, contact_y + reach, well});
  contacts.push_back(tie_right - reach);

  // Contacts on one Metal1 strap, which the router reaches at the well tie,
  // where no gate contact stands above it. The strap covers the next Metal1
  // track where it would stand closer than M1.b to a trunk there, and the
  // router then starts on that track.
  long pad_end = half_cont + tech.m1_endcap;
  long strap_top = contact_y + pad_end;
  long next_track = tech.n_contact_y + (contact_y - tech.n_contact_y) / tech.track_y * tech.track_y + tech.track_y;
  long m1_half = tech.m1_width / 2;
  long terminal_y = contact_y;
  if (next_track - m1_half - strap_top < tech.m1_space) strap_top = next_track + m1_half, terminal_y = next_track;
  for (long cx : contacts) sk.shapes.push_back(box(layers::cont, cx, contact_y, half_cont, half_cont, well));
  sk.shapes.push_back({layers::metal1, contacts.front() - pad_end, contact_y - pad_end, contacts.back() + pad_end,
                       strap_top, well});
  sk.terminals.push_back({well, TerminalKind::Diffusion, Row::N, contacts.back(), terminal_y});

  // island NWell, and the cell width that keeps NW.b1 to a neighbour
  long island_right = up(tie_right + tech.nwell_tie, g);
  sk.shapes.push_back({layers::nwell, left, tech.island_bottom, island_right, tech.island_top, well});
  sk.width = up(island_right + tech.nwell_other + tech.nwell_overhang, tech.site);
  return left - tech.nwell_other;
}

}  // namespace

Skeleton build_skeleton(const Cell& cell, const Tech& tech, const Placement& pl) {
  Skeleton sk;
  sk.cell = cell.name;
  sk.width = pl.width;
  sk.supplies = {"VSS", "VDD"};
  Pitch pitch{tech, cell, pl.roomy};
  const auto& el = pl.elements;
  const long half_cont = tech.cont / 2;
  const long activ_pad = half_cont + tech.cont_activ;

  // diffusion strips, row by row
  for (Row row : {Row::N, Row::P}) {
    std::vector<int> order;
    for (std::size_t e = 0; e < el.size(); ++e)
      if (el[e].row == row) order.push_back(static_cast<int>(e));
    std::sort(order.begin(), order.end(), [&](int a, int b) { return pl.slot[a] < pl.slot[b]; });
    long contact_y = row == Row::N ? tech.n_contact_y : tech.p_contact_y;
    Span contact_span{contact_y - activ_pad, contact_y + activ_pad};

    auto add_contact = [&](const std::string& net, long cx) {
      sk.shapes.push_back(box(layers::cont, cx, contact_y, half_cont, half_cont, net));
      sk.terminals.push_back({net, TerminalKind::Diffusion, row, cx, contact_y});
    };

    for (std::size_t i = 0; i < order.size(); ++i) {
      int e = order[i];
      const Element& d = el[e];
      long gate_lo = pl.x[e] - pitch.half(d), gate_hi = pl.x[e] + pitch.half(d);
      Span chan = channel(tech, pitch, d);
      sk.shapes.push_back({layers::activ, gate_lo, chan.lo, gate_hi, chan.hi, ""});

      // left end of a strip
      bool joined_left = i > 0 && pl.slot[order[i - 1]] == pl.slot[e] - 1;
      if (!joined_left) {
        long end = gate_lo - pitch.end_extension(d);
        Span outer = merge(chan, contact_span);
        sk.shapes.push_back({layers::activ, end, outer.lo, gate_lo - tech.gate_activ_space, outer.hi, pl.left(e)});
        sk.shapes.push_back({layers::activ, gate_lo - tech.gate_activ_space, chan.lo, gate_lo, chan.hi, pl.left(e)});
        add_contact(pl.left(e), pl.x[e] - pitch.end_contact(d));
      }

      // node to the right
      bool joined_right = i + 1 < order.size() && pl.slot[order[i + 1]] == pl.slot[e] + 1;
      if (joined_right) {
        int b = order[i + 1];
        const Element& r = el[b];
        long next_lo = pl.x[b] - pitch.half(r);
        Span next = channel(tech, pitch, r);
        const std::string& net = pl.right(e);
        bool contacted = pitch.needs_contact(net, el);
        Span middle = merge(chan, next);
        if (contacted) middle = merge(middle, contact_span);
        long inner_lo = gate_hi + tech.gate_activ_space, inner_hi = next_lo - tech.gate_activ_space;
        if (inner_hi > inner_lo) {
          sk.shapes.push_back({layers::activ, gate_hi, chan.lo, inner_lo, chan.hi, net});
          sk.shapes.push_back({layers::activ, inner_lo, middle.lo, inner_hi, middle.hi, net});
          sk.shapes.push_back({layers::activ, inner_hi, next.lo, next_lo, next.hi, net});
        } else {
          sk.shapes.push_back({layers::activ, gate_hi, chan.lo, next_lo, chan.hi, net});
        }
        if (contacted) {
          // centred, unless a narrow side needs its longer contact gap
          long least = gate_hi + pitch.contact_gap(d) + half_cont;
          long most = next_lo - pitch.contact_gap(r) - half_cont;
          long cx = (gate_hi + next_lo) / 2;
          cx -= cx % tech.grid;
          cx = std::max(least, std::min(most, cx));
          add_contact(net, cx);
        }
      } else {
        long end = gate_hi + pitch.end_extension(d);
        Span outer = merge(chan, contact_span);
        sk.shapes.push_back({layers::activ, gate_hi, chan.lo, gate_hi + tech.gate_activ_space, chan.hi, pl.right(e)});
        sk.shapes.push_back({layers::activ, gate_hi + tech.gate_activ_space, outer.lo, end, outer.hi, pl.right(e)});
        add_contact(pl.right(e), pl.x[e] + pitch.end_contact(d));
      }
    }
  }

  // gate columns
  struct Column {
    long x;
    std::string net;
    long lo = 0, hi = 0;  // poly extent
    long pad_half = 0;
  };
  std::map<long, Column> columns;
  for (std::size_t e = 0; e < el.size(); ++e) {
    const Element& d = el[e];
    Span chan = channel(tech, pitch, d);
    long pad_half = pitch.pad_width(d) / 2;
    long gy = tech.gate_contact_y;
    auto& column = columns[pl.x[e]];
    if (column.net.empty()) column = {pl.x[e], d.gate, gy - pad_half, gy + pad_half, pad_half};
    column.pad_half = std::max(column.pad_half, pad_half);
    if (d.row == Row::N) {
      column.lo = std::min(column.lo, chan.lo - tech.gate_extension);
      sk.shapes.push_back({layers::poly, pl.x[e] - pitch.half(d), chan.lo - tech.gate_extension,
                           pl.x[e] + pitch.half(d), gy, d.gate});
    } else {
      column.hi = std::max(column.hi, chan.hi + tech.gate_extension);
      sk.shapes.push_back({layers::poly, pl.x[e] - pitch.half(d), gy, pl.x[e] + pitch.half(d),
                           chan.hi + tech.gate_extension, d.gate});
    }
  }

  // pads and bars; one gate contact a barred group, on its middle column
  std::vector<std::vector<const Column*>> groups;
  const Column* previous = nullptr;
  bool barred = false;
  for (const auto& [x, column] : columns) {
    bool bar = previous && previous->net == column.net &&
               (x - column.pad_half) - (previous->x + previous->pad_half) < pitch.poly_gap();
    if (bar) {
      groups.back().push_back(&column);
      barred = true;
    } else {
      groups.push_back({&column});
    }
    previous = &column;
  }

  // An NMOS-only cell leaves its P row empty, so each gate's poly may run up
  // into it and be contacted on the track that its pin takes.
  bool nmos_only = std::none_of(el.begin(), el.end(), [](const Element& e) { return e.row == Row::P; });
  sk.lifted = nmos_only && !barred;
  if (sk.lifted) {
    for (const auto& [x, column] : columns) {
      Terminal t{column.net, TerminalKind::Gate, Row::N, x, tech.gate_contact_y};
      t.lift = true;
      for (const auto& e : el)
        if (pl.x[&e - &el[0]] == x) t.poly_half = std::max<long>(t.poly_half, pitch.half(e));
      sk.terminals.push_back(t);
    }
    groups.clear();
  }

  for (const auto& group : groups) {
    long gy = tech.gate_contact_y;
    for (std::size_t i = 0; i < group.size(); ++i) {
      const Column& column = *group[i];
      sk.shapes.push_back(box(layers::poly, column.x, gy, column.pad_half, tech.gate_pad() / 2, column.net));
      if (i > 0)
        sk.shapes.push_back({layers::poly, group[i - 1]->x, gy - tech.gate_pad() / 2, column.x,
                             gy + tech.gate_pad() / 2, column.net});
    }
    const Column& middle = *group[(group.size() - 1) / 2];
    sk.shapes.push_back(box(layers::cont, middle.x, gy, half_cont, half_cont, middle.net));
    sk.terminals.push_back({middle.net, TerminalKind::Gate, Row::N, middle.x, gy});
  }

  long nwell_end = add_island(sk, cell, tech);
  add_template(sk, tech, nwell_end);
  return sk;
}

}  // namespace apsis
