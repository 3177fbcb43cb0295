// ----------------------------------------------------------------------------
// draw.cpp: full cell geometry from placement and tracks
// ----------------------------------------------------------------------------
#include "draw/draw.h"

#include <functional>
#include <map>
#include <numeric>

namespace apsis {

// Union area by coordinate compression; the pieces are few.
static long union_area(const std::vector<Rect>& pieces) {
  std::vector<long> xs, ys;
  for (const auto& r : pieces) xs.push_back(r.x0), xs.push_back(r.x1), ys.push_back(r.y0), ys.push_back(r.y1);
  std::sort(xs.begin(), xs.end());
  std::sort(ys.begin(), ys.end());
  xs.erase(std::unique(xs.begin(), xs.end()), xs.end());
  ys.erase(std::unique(ys.begin(), ys.end()), ys.end());
  long area = 0;
  for (std::size_t i = 0; i + 1 < xs.size(); ++i)
    for (std::size_t j = 0; j + 1 < ys.size(); ++j)
      for (const auto& r : pieces)
        if (r.x0 <= xs[i] && xs[i + 1] <= r.x1 && r.y0 <= ys[j] && ys[j + 1] <= r.y1) {
          area += (xs[i + 1] - xs[i]) * (ys[j + 1] - ys[j]);
          break;
        }
  return area;
}

long smallest_island(const std::vector<Rect>& shapes, const Layer& layer) {
  std::vector<Rect> pieces;
  for (const auto& r : shapes)
    if (r.layer == layer) pieces.push_back(r);
  std::vector<int> parent(pieces.size());
  std::iota(parent.begin(), parent.end(), 0);
  std::function<int(int)> find = [&](int i) { return parent[i] == i ? i : parent[i] = find(parent[i]); };
  for (std::size_t i = 0; i < pieces.size(); ++i)
    for (std::size_t j = i + 1; j < pieces.size(); ++j)
      if (gap(pieces[i], pieces[j]) == 0) parent[find(static_cast<int>(i))] = find(static_cast<int>(j));
  std::map<int, std::vector<Rect>> islands;
  for (std::size_t i = 0; i < pieces.size(); ++i) islands[find(static_cast<int>(i))].push_back(pieces[i]);
  long smallest = -1;
  for (const auto& [root, group] : islands) {
    long area = union_area(group);
    if (smallest < 0 || area < smallest) smallest = area;
  }
  return smallest;
}

Drawing draw(const Cell& cell, const Tech& tech, const Skeleton& sk, const Routing& routing) {
  Drawing out;
  out.structure.name = cell.name;
  out.abstract.name = cell.name;
  out.abstract.width = sk.width;
  out.abstract.height = tech.row_height;

  for (const auto& r : sk.shapes) out.structure.rects.push_back(r);
  for (const auto& r : routing.shapes) out.structure.rects.push_back(r);

  // pins and labels; the skeleton's only other Metal1 is an island's strap
  for (const auto& r : sk.shapes)
    if (r.layer == layers::metal1 && !cell.is_supply(r.net)) out.abstract.obstruct.push_back(r);
  for (const auto& r : sk.shapes)
    if (r.layer == layers::metal1 && cell.is_supply(r.net)) {
      Rect pin = r;
      pin.layer = layers::metal1_pin;
      out.structure.rects.push_back(pin);
      out.structure.labels.push_back({layers::metal1_label, (r.x0 + r.x1) / 2, (r.y0 + r.y1) / 2, r.net});
      out.abstract.pins.push_back(r);
    }
  for (const auto& r : routing.pins) {
    Rect pin = r;
    pin.layer = layers::metal1_pin;
    out.structure.rects.push_back(pin);
    out.abstract.pins.push_back(r);
  }
  for (const auto& net : routing.nets)
    if (net.pin) out.structure.labels.push_back({layers::metal1_label, net.crossings.front(), net.pin_y, net.net});

  // everything else is an obstruction
  for (const auto& r : routing.shapes) {
    bool is_pin = false;
    for (const auto& p : routing.pins)
      if (p.x0 == r.x0 && p.y0 == r.y0 && p.x1 == r.x1 && p.y1 == r.y1 && p.layer == r.layer) is_pin = true;
    if (!is_pin && (r.layer == layers::metal1 || r.layer == layers::metal2)) out.abstract.obstruct.push_back(r);
  }

  // Metal1 and Metal2 minimum area
  std::vector<Rect> metal = out.structure.rects;
  long m1 = smallest_island(metal, layers::metal1);
  if (m1 >= 0 && m1 < tech.m1_area)
    throw Error(cell.name + ": a Metal1 island of " + std::to_string(m1) + " nm^2 is under M1.d");
  long m2 = smallest_island(metal, layers::metal2);
  if (m2 >= 0 && m2 < tech.m2_area)
    throw Error(cell.name + ": a Metal2 island of " + std::to_string(m2) + " nm^2 is under M2.d");
  return out;
}

}  // namespace apsis
